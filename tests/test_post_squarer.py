import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import make_cases  # noqa: E402
import waves  # noqa: E402

IB = make_cases.SQUARER_IB


def make(folder, dc=0.02, law=-0.03, tran_dc=0.01, tran_law=-0.05):
    make_cases.sq_dc(folder / "sq_dc.dat", dc, law)
    make_cases.sq_tran(folder / "sq_tran.dat", tran_dc, tran_law, amplitude=15e-6)


@pytest.mark.parametrize("dc, law, tran_dc, tran_law", [
    (0.02, -0.03, 0.01, -0.05),
    (-0.01, 0.04, -0.03, 0.02),
])
def test_known_answer(tmp_path, dc, law, tran_dc, tran_law):
    make(tmp_path, dc, law, tran_dc, tran_law)
    figures = harness.figures(harness.run("squarer", signoff_dir=tmp_path))
    assert [name for name, _ in figures] == ["law_dc_pct", "dc_term_pct", "law_1mhz_pct"]
    values = dict(figures)

    # The sweep runs in 1 uA steps, so |i| <= 2 ib keeps the 41 points from -20 uA to 20 uA.
    ideal = np.mean((np.arange(-20, 21) * 1e-6) ** 2) / (8 * IB)
    assert values["law_dc_pct"] == pytest.approx(100 * (law + 2 * IB * dc / ideal), abs=1e-4)
    assert values["dc_term_pct"] == pytest.approx(100 * dc, abs=1e-4)

    ideal = (15e-6) ** 2 / 2 / (8 * IB)
    assert values["law_1mhz_pct"] == pytest.approx(100 * (tran_law + 2 * IB * tran_dc / ideal), abs=1e-3)


@pytest.mark.parametrize("name", ["sq_dc.dat", "sq_tran.dat"])
def test_missing_file_fails(tmp_path, name):
    make(tmp_path)
    (tmp_path / name).unlink()
    result = harness.run("squarer", tmp_path)
    assert harness.failed(result)
    assert f"{name}: file not found" in result.stderr


@pytest.mark.parametrize("name, column", [
    ("sq_dc.dat", "i"), ("sq_dc.dat", "isum"), ("sq_dc.dat", "ib"),
    ("sq_tran.dat", "time"), ("sq_tran.dat", "i"), ("sq_tran.dat", "isum"),
    ("sq_tran.dat", "ib"), ("sq_tran.dat", "freq"), ("sq_tran.dat", "tmeas"),
])
def test_missing_column_fails(tmp_path, name, column):
    make(tmp_path)
    harness.drop_column(tmp_path / name, column)
    result = harness.run("squarer", tmp_path)
    assert harness.failed(result)
    assert f"{name}: no column {column}" in result.stderr


@pytest.mark.parametrize("name", ["sq_dc.dat", "sq_tran.dat"])
def test_garbled_line_fails(tmp_path, name):
    make(tmp_path)
    harness.garble(tmp_path / name)
    result = harness.run("squarer", tmp_path)
    assert harness.failed(result)
    assert f"{name}:6: not a number" in result.stderr
    with pytest.raises(waves.DataError, match="not a number"):
        waves.read(tmp_path / name)


def test_sweep_without_zero_fails(tmp_path):
    make(tmp_path)
    current = np.linspace(40e-6, 5e-6, 36)
    make_cases.write(tmp_path / "sq_dc.dat", [
        ("i", current), ("isum", 2 * IB + current ** 2 / (8 * IB)), ("ib", IB + 0 * current)])
    result = harness.run("squarer", tmp_path)
    assert harness.failed(result)
    assert "zero input current" in result.stderr
