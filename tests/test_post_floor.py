import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import supply_cases  # noqa: E402
import waves  # noqa: E402

END = supply_cases.FLOOR_END


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floor")
    supply_cases.floor(folder / "floor.dat")
    return folder


def copy(good, tmp_path):
    shutil.copy(good / "floor.dat", tmp_path / "floor.dat")
    return tmp_path / "floor.dat"


# KNOWN ANSWERS

def test_known_answer(good):
    figures = harness.figures(harness.run("floor", signoff_dir=good))
    assert [name for name, _ in figures] == ["vout_mv"]
    assert figures[0][1] == pytest.approx(supply_cases.floor_expected(), abs=1e-4)


def test_argument_names_the_folder(good):
    assert harness.figures(harness.run("floor", good)) == \
        harness.figures(harness.run("floor", signoff_dir=good))


def test_expected_values_tell_windows_apart():
    # The discharge tail and the ripple move the mean by microvolts, well clear of the 0.1 uV tolerance.
    early = supply_cases.floor_expected(tmeas=100e-6)
    late = supply_cases.floor_expected(tmeas=110e-6)
    last = supply_cases.floor_expected(tmeas=END - 1e-6)
    assert abs(early - late) > 3e-3
    assert abs(late - last) > 3e-2
    assert early == pytest.approx(1e3 * supply_cases.FLOOR_LEVEL, abs=0.05)


@pytest.mark.parametrize("tmeas", [100e-6, 110e-6, END - 1e-6])
def test_window_starts_at_tmeas(tmp_path, tmeas):
    supply_cases.floor(tmp_path / "floor.dat", tmeas=tmeas)
    values = dict(harness.figures(harness.run("floor", tmp_path)))
    assert values["vout_mv"] == pytest.approx(supply_cases.floor_expected(tmeas=tmeas), abs=1e-4)


def test_negative_floor_is_printed(tmp_path):
    supply_cases.floor(tmp_path / "floor.dat", level=-0.4e-3)
    values = dict(harness.figures(harness.run("floor", tmp_path)))
    expected = supply_cases.floor_expected(level=-0.4e-3)
    assert expected < 0
    assert values["vout_mv"] == pytest.approx(expected, abs=1e-4)


# FAILURES

def test_short_window_fails(tmp_path):
    supply_cases.floor(tmp_path / "floor.dat", tmeas=END - 0.5e-6)
    result = harness.call("floor", tmp_path)
    assert harness.failed(result)
    assert "us needed" in result.stderr


@pytest.mark.parametrize("tmeas", [-1e-6, END, END + 10e-6])
def test_tmeas_outside_run_fails(tmp_path, tmeas):
    supply_cases.floor(tmp_path / "floor.dat", tmeas=tmeas)
    result = harness.call("floor", tmp_path)
    assert harness.failed(result)
    assert "outside the run" in result.stderr


def test_missing_file_fails(tmp_path):
    result = harness.run("floor", tmp_path)
    assert harness.failed(result)
    assert "floor.dat: file not found" in result.stderr


def test_no_folder_fails():
    assert harness.failed(harness.run("floor"))


@pytest.mark.parametrize("column", ["time", "out", "tmeas"])
def test_missing_column_fails(good, tmp_path, column):
    harness.drop_column(copy(good, tmp_path), column)
    result = harness.call("floor", tmp_path)
    assert harness.failed(result)
    assert f"no column {column}" in result.stderr


def test_garbled_line_fails(good, tmp_path):
    harness.garble(copy(good, tmp_path))
    result = harness.run("floor", tmp_path)
    assert harness.failed(result)
    assert "not a number" in result.stderr
    with pytest.raises(waves.DataError, match="not a number"):
        waves.read(tmp_path / "floor.dat")
