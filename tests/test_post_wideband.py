import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import convert  # noqa: E402
import harness  # noqa: E402
import make_cases  # noqa: E402
import waves  # noqa: E402


def make(folder, gain1, gain5):
    make_cases.detector(folder / "wide_1.dat", gain=gain1, freq=1e6)
    make_cases.detector(folder / "wide_5.dat", gain=gain5, freq=5e6)


@pytest.mark.parametrize("gain1, gain5", [(1.02, 0.97), (0.97, 1.02)])
def test_known_answer(tmp_path, gain1, gain5):
    make(tmp_path, gain1, gain5)
    figures = harness.figures(harness.run("wideband", signoff_dir=tmp_path))
    assert [name for name, _ in figures] == ["error1_db", "error5_db", "flatness_db"]
    values = dict(figures)
    error1, error5 = 20 * math.log10(gain1), 20 * math.log10(gain5)
    assert values["error1_db"] == pytest.approx(error1, abs=1e-3)
    assert values["error5_db"] == pytest.approx(error5, abs=1e-3)
    assert values["flatness_db"] == pytest.approx(error5 - error1, abs=1e-3)


@pytest.mark.parametrize("name", ["wide_1.dat", "wide_5.dat"])
def test_missing_file_fails(tmp_path, name):
    make(tmp_path, 1.0, 1.0)
    (tmp_path / name).unlink()
    result = harness.run("wideband", tmp_path)
    assert harness.failed(result)
    assert f"{name}: file not found" in result.stderr


def test_missing_column_fails(tmp_path):
    make(tmp_path, 1.0, 1.0)
    harness.drop_column(tmp_path / "wide_5.dat", "out")
    result = harness.run("wideband", tmp_path)
    assert harness.failed(result)
    assert "no column out" in result.stderr
    with pytest.raises(waves.DataError, match="no column out"):
        convert.figures(waves.read(tmp_path / "wide_5.dat"))


def test_garbled_line_fails(tmp_path):
    make(tmp_path, 1.0, 1.0)
    harness.garble(tmp_path / "wide_1.dat")
    result = harness.run("wideband", tmp_path)
    assert harness.failed(result)
    assert "wide_1.dat:6: not a number" in result.stderr
