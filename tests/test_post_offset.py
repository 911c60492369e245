import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import input_cases  # noqa: E402

GAINS = {"0": 1.02, "m10": 1.05, "p10": 0.99, "m50": 1.09, "p50": 0.93}
SWAPPED = {"0": 1.02, "m10": 0.99, "p10": 1.05, "m50": 0.93, "p50": 1.09}


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    input_cases.offset(folder, GAINS)
    return folder


@pytest.mark.parametrize("gains", [GAINS, SWAPPED])
def test_known_answer(tmp_path, gains):
    input_cases.offset(tmp_path, gains)
    figures = harness.figures(harness.run("offset", signoff_dir=tmp_path))
    expected = input_cases.offset_expected(gains)
    assert [name for name, _ in figures] == [name for name, _ in expected]
    for (name, value), (_, answer) in zip(figures, expected):
        assert value == pytest.approx(answer, abs=1e-3), name


def test_argument_names_the_folder(good):
    assert harness.figures(harness.run("offset", good)) == \
        harness.figures(harness.run("offset", signoff_dir=good))


@pytest.mark.parametrize("stem", ["m10", "p50"])
def test_wrong_offset_fails(tmp_path, stem):
    # A file that holds the run of the other sign.
    input_cases.offset(tmp_path, GAINS, held={stem: -input_cases.OFFSETS[stem]})
    result = harness.call("offset", tmp_path)
    assert harness.failed(result)
    assert f"offset_{stem}.dat: offset is" in result.stderr


@pytest.mark.parametrize("stem", list(GAINS))
def test_missing_file_fails(tmp_path, stem):
    input_cases.offset(tmp_path, GAINS)
    (tmp_path / f"offset_{stem}.dat").unlink()
    result = harness.call("offset", tmp_path)
    assert harness.failed(result)
    assert f"offset_{stem}.dat: file not found" in result.stderr


def test_missing_offset_column_fails(tmp_path):
    input_cases.offset(tmp_path, GAINS)
    harness.drop_column(tmp_path / "offset_p10.dat", "offset")
    result = harness.call("offset", tmp_path)
    assert harness.failed(result)
    assert "no column offset" in result.stderr


def test_garbled_line_fails(tmp_path):
    input_cases.offset(tmp_path, GAINS)
    harness.garble(tmp_path / "offset_m50.dat")
    result = harness.run("offset", tmp_path)
    assert harness.failed(result)
    assert "offset_m50.dat:6: not a number" in result.stderr
