import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import make_cases  # noqa: E402
import waves  # noqa: E402

WIDE = (1000, 1e4, 2e7)  # second pole far out, about 66 deg
NEAR = (1000, 1e4, 8e6)  # second pole close in, about 47 deg


def check(figures, loops):
    assert [name for name, _ in figures] == ["pm_deg", "t1mhz", "fc_mhz"] * len(loops)
    for index, poles in enumerate(loops):
        expected = make_cases.loop_expected(*poles)
        values = dict(figures[3 * index:3 * index + 3])
        assert values["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.01)
        assert values["t1mhz"] == pytest.approx(expected["t1mhz"], rel=1e-4)
        assert values["fc_mhz"] == pytest.approx(expected["fc_mhz"], rel=1e-3)


@pytest.mark.parametrize("first, second", [(WIDE, NEAR), (NEAR, WIDE)])
def test_known_answers_in_file_order(tmp_path, first, second):
    # Written in reverse so the order of the report comes from the names alone.
    make_cases.loop(tmp_path / "loop_b.dat", *second)
    make_cases.loop(tmp_path / "loop_a.dat", *first)
    check(harness.figures(harness.run("loop", signoff_dir=tmp_path)), [first, second])


def test_single_loop_through_argument(tmp_path):
    make_cases.loop(tmp_path / "loop_ota.dat", *NEAR)
    check(harness.figures(harness.run("loop", tmp_path)), [NEAR])


def test_closed_form_margin():
    expected = make_cases.loop_expected(*WIDE)
    assert expected["pm_deg"] == pytest.approx(65.59, abs=0.01)
    assert expected["fc_mhz"] == pytest.approx(9.10, abs=0.01)


def test_no_files_fail(tmp_path):
    (tmp_path / "loop.dat").write_text("")
    result = harness.run("loop", tmp_path)
    assert harness.failed(result)
    assert "no loop_*.dat" in result.stderr


@pytest.mark.parametrize("bad, message", [
    (dict(a0=1000, f1=1e4, f2=2e7, stop=1e6), "never falls"),
    (dict(a0=0.5, f1=1e4, f2=2e7), "already"),
    (dict(a0=1000, f1=1e4, f2=2e7, sign=-1), "expected near 0"),
])
def test_undecided_margin_names_the_file(tmp_path, bad, message):
    make_cases.loop(tmp_path / "loop_a.dat", *WIDE)
    make_cases.loop(tmp_path / "loop_b.dat", **bad)
    result = harness.run("loop", tmp_path)
    assert harness.failed(result)
    assert "loop_b.dat" in result.stderr
    assert message in result.stderr


@pytest.mark.parametrize("column", ["frequency", "ret", "inj"])
def test_missing_column_fails(tmp_path, column):
    make_cases.loop(tmp_path / "loop_a.dat", *WIDE)
    harness.drop_column(tmp_path / "loop_a.dat", column)
    result = harness.run("loop", tmp_path)
    assert harness.failed(result)
    assert f"no column {column}" in result.stderr


def test_garbled_line_fails(tmp_path):
    make_cases.loop(tmp_path / "loop_a.dat", *WIDE)
    harness.garble(tmp_path / "loop_a.dat")
    result = harness.run("loop", tmp_path)
    assert harness.failed(result)
    assert "loop_a.dat:6: not a number" in result.stderr
    with pytest.raises(waves.DataError, match="not a number"):
        waves.read(tmp_path / "loop_a.dat")


# OPERATING POINT

@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3, 17.7e-3])
def test_operating_point_off_fails(tmp_path, offset):
    make_cases.loop(tmp_path / "loop_a.dat", *WIDE)
    make_cases.loop(tmp_path / "loop_b.dat", *NEAR, offset=offset)
    result = harness.run("loop", tmp_path)
    assert harness.failed(result)
    assert "op_b.dat" in result.stderr and "not a valid one" in result.stderr


@pytest.mark.parametrize("offset", [0.9e-3, -0.9e-3])
def test_operating_point_within_limit_passes(tmp_path, offset):
    make_cases.loop(tmp_path / "loop_a.dat", *WIDE, offset=offset)
    check(harness.figures(harness.run("loop", tmp_path)), [WIDE])


def test_missing_operating_point_fails(tmp_path):
    make_cases.loop(tmp_path / "loop_a.dat", *WIDE)
    (tmp_path / "op_a.dat").unlink()
    result = harness.run("loop", tmp_path)
    assert harness.failed(result)
    assert "op_a.dat: file not found" in result.stderr


def test_garbled_operating_point_fails(tmp_path):
    make_cases.loop(tmp_path / "loop_a.dat", *WIDE)
    (tmp_path / "op_a.dat").write_text(" vdd offset\n 3.3 0.1x\n")
    result = harness.run("loop", tmp_path)
    assert harness.failed(result)
    assert "not a number" in result.stderr
