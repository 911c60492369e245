import math
import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import make_cases  # noqa: E402
import waves  # noqa: E402


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("convert")
    make_cases.detector(folder / "convert.dat", gain=1.05)
    return folder


def copy(good, tmp_path):
    shutil.copy(good / "convert.dat", tmp_path / "convert.dat")
    return tmp_path / "convert.dat"


def test_known_answer(good):
    figures = harness.figures(harness.run("convert", signoff_dir=good))
    assert [name for name, _ in figures] == ["gain", "error_db", "ripple_pct", "idd_ua"]
    values = dict(figures)
    assert values["gain"] == pytest.approx(1.05, abs=2e-5)
    assert values["error_db"] == pytest.approx(20 * math.log10(1.05), abs=1e-3)
    assert values["ripple_pct"] == pytest.approx(10.0, abs=1e-3)
    assert values["idd_ua"] == pytest.approx(150.0, abs=0.01)


def test_argument_names_the_folder(good):
    assert harness.figures(harness.run("convert", good)) == \
        harness.figures(harness.run("convert", signoff_dir=good))


def test_gain_below_one(tmp_path):
    make_cases.detector(tmp_path / "convert.dat", gain=0.9)
    values = dict(harness.figures(harness.run("convert", tmp_path)))
    assert values["error_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)


def test_window_is_whole_periods_before_the_end(tmp_path):
    # Only 1.75 periods follow tmeas.
    make_cases.detector(tmp_path / "convert.dat", gain=1.05, tmeas_periods=11.0)
    result = harness.run("convert", tmp_path)
    assert harness.failed(result)
    assert "1 whole periods" in result.stderr


def test_negative_output_fails(tmp_path):
    make_cases.detector(tmp_path / "convert.dat", gain=1.05, level=-0.1)
    result = harness.run("convert", tmp_path)
    assert harness.failed(result)
    assert "not positive" in result.stderr


def test_missing_file_fails(tmp_path):
    result = harness.run("convert", tmp_path)
    assert harness.failed(result)
    assert "convert.dat: file not found" in result.stderr


def test_no_folder_fails():
    assert harness.failed(harness.run("convert"))


@pytest.mark.parametrize("column", ["time", "out", "idd", "vrms", "freq", "tmeas"])
def test_missing_column_fails(good, tmp_path, column):
    harness.drop_column(copy(good, tmp_path), column)
    result = harness.run("convert", tmp_path)
    assert harness.failed(result)
    assert f"no column {column}" in result.stderr


def test_garbled_line_fails(good, tmp_path):
    harness.garble(copy(good, tmp_path))
    result = harness.run("convert", tmp_path)
    assert harness.failed(result)
    assert "not a number" in result.stderr
    with pytest.raises(waves.DataError, match="not a number"):
        waves.read(tmp_path / "convert.dat")
