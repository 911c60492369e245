import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import make_cases  # noqa: E402
import waves  # noqa: E402


# READING

def test_read_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    freq = np.array([1e3, 1e4, 1e5])
    values = np.array([1 + 2j, -3 + 0.5j, 4 - 1j])
    make_cases.write(path, [("frequency", freq), ("tr", values), ("x", 2 * freq)])
    assert path.read_text().splitlines()[0].split() == ["frequency", "tr", "tr", "x"]

    table = waves.read(path)
    assert np.allclose(table.real("frequency"), freq)
    assert np.allclose(table.complex("tr"), values)
    assert np.allclose(table.real("x"), 2 * freq)
    with pytest.raises(waves.DataError, match="appears twice"):
        table.real("tr")
    with pytest.raises(waves.DataError, match="is real"):
        table.complex("x")


def test_read_ngspice_layout(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(
        " time            out             idd             vrms           \n"
        " 0.00000000e+00  0.00000000e+00 -0.00000000e+00  1.00000000e-01 \n"
        " 1.00000000e-10  6.28255664e-08 -6.28255664e-07  1.00000000e-01 \n")
    table = waves.read(path)
    assert table.real("idd")[1] == pytest.approx(-6.28255664e-07)
    assert table.constant("vrms") == pytest.approx(0.1)


def test_missing_file_raises(tmp_path):
    with pytest.raises(waves.DataError, match="not found"):
        waves.read(tmp_path / "none.dat")


def test_missing_column_raises(tmp_path):
    path = tmp_path / "a.dat"
    make_cases.write(path, [("time", np.arange(3.0)), ("out", np.ones(3))])
    with pytest.raises(waves.DataError, match="no column idd"):
        waves.read(path).real("idd")


@pytest.mark.parametrize("word", ["oops", "nan", "inf", "1.0.0"])
def test_garbled_value_raises(tmp_path, word):
    path = tmp_path / "a.dat"
    make_cases.write(path, [("time", np.arange(8.0)), ("out", np.ones(8))])
    harness.garble(path, word)
    with pytest.raises(waves.DataError, match=":6:"):
        waves.read(path)


def test_short_row_and_empty_file_raise(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time out\n 0 1\n 1\n")
    with pytest.raises(waves.DataError, match="1 values for 2 columns"):
        waves.read(path)
    path.write_text(" time out\n")
    with pytest.raises(waves.DataError, match="no data rows"):
        waves.read(path)


def test_constant_checks(tmp_path):
    path = tmp_path / "a.dat"
    make_cases.write(path, [("a", np.array([1.0, 1.0, 1.1])), ("b", np.array([-2.0] * 3))])
    table = waves.read(path)
    with pytest.raises(waves.DataError, match="not constant"):
        table.constant("a")
    with pytest.raises(waves.DataError, match="not positive"):
        table.constant("b")
    assert table.constant("b", positive=False) == -2.0


# WINDOWS

def test_mean_interpolates_window_edges():
    # A piecewise-linear wave on uneven steps, so the trapezoid rule is exact.
    time = np.array([0.0, 0.1, 0.35, 0.4, 0.9, 1.0])
    values = np.array([0.0, 1.0, -1.0, 2.0, 0.0, 5.0])
    start, stop = 0.05, 0.65

    dense = np.linspace(start, stop, 600001)
    expected = np.mean(np.interp(dense, time, values))
    assert waves.mean(time, values, start, stop) == pytest.approx(expected, abs=1e-5)
    assert waves.extremes(time, values, start, stop) == (pytest.approx(-1.0), pytest.approx(2.0))
    assert waves.extremes(time, values, 0.36, 0.37) == (pytest.approx(-0.4), pytest.approx(0.2))


def test_whole_periods_end_at_last_point():
    time = np.linspace(0, 12.75e-6, 1000)
    start, stop = waves.whole_periods(time, 5.1e-6, 1e-6, minimum=2)
    assert stop == 12.75e-6
    assert start == pytest.approx(5.75e-6)

    start, _ = waves.whole_periods(time, 5.75e-6, 1e-6, minimum=2)
    assert start == pytest.approx(5.75e-6)

    with pytest.raises(waves.DataError, match="1 whole periods"):
        waves.whole_periods(time, 11.0e-6, 1e-6, minimum=2)


def test_window_outside_data_raises():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(waves.DataError, match="outside the data"):
        waves.mean(time, time, 0.5, 2.5)
    with pytest.raises(waves.DataError, match="not monotonic"):
        waves.mean(np.array([0.0, 2.0, 1.0]), time, 0.5, 0.9)


def test_last_outside():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.5, 1.2, 1.0])
    assert waves.last_outside(time, values, 0.0, 4.0, 0.9, 1.1) == pytest.approx(3 + 0.1 / 0.2)
    assert waves.last_outside(time, values, 0.0, 4.0, 0.0, 3.0) is None
    assert waves.last_outside(time, values, 0.0, 3.5, 0.9, 1.05) == 3.5
    rising = np.array([0.0, 0.5, 0.8, 1.0, 1.0])
    assert waves.last_outside(time, rising, 0.0, 4.0, 0.9, 1.1) == pytest.approx(2.5)


# FREQUENCY RESPONSE

def test_phase_margin_of_single_pole():
    freq = np.logspace(0, 9, 901)
    gain = 1e4 / (1 + 1j * freq / 100.0)
    margin, crossover = waves.phase_margin(freq, gain)
    fc = 100.0 * math.sqrt(1e8 - 1)
    assert crossover == pytest.approx(fc, rel=1e-4)
    assert margin == pytest.approx(180 - math.degrees(math.atan(fc / 100.0)), abs=1e-3)
    assert waves.log_interp(freq, np.abs(gain), 1e4) == pytest.approx(1e4 / math.hypot(1, 100), rel=1e-4)


def test_phase_margin_refuses_undecided_loops():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(waves.DataError, match="never falls"):
        waves.phase_margin(freq, 1e9 / (1 + 1j * freq / 100.0))
    with pytest.raises(waves.DataError, match="already"):
        waves.phase_margin(freq, 0.5 / (1 + 1j * freq / 100.0))
    with pytest.raises(waves.DataError, match="expected near 0"):
        waves.phase_margin(freq, -1e3 / (1 + 1j * freq / 100.0))
    with pytest.raises(waves.DataError, match="outside the sweep"):
        waves.log_interp(freq, np.ones_like(freq), 2e6)


# SCRIPT FRAME

def test_folder_argument_beats_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", "/elsewhere")
    assert waves.folder(["x.py", str(tmp_path)]) == tmp_path
    assert waves.folder(["x.py"]) == Path("/elsewhere")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(waves.DataError, match="SIGNOFF_DIR"):
        waves.folder(["x.py"])


def test_run_prints_figures(capsys, tmp_path):
    waves.run(lambda folder: [("a_db", -0.25), ("b", 3.0)], ["x.py", str(tmp_path)])
    assert capsys.readouterr().out == "a_db = -0.25\nb = 3\n"


@pytest.mark.parametrize("figures", [
    [("a", 1.0), ("b", math.nan)],
    [("a", 1.0), ("b", math.inf)],
])
def test_run_fails_without_partial_output(capsys, tmp_path, figures):
    with pytest.raises(SystemExit) as stop:
        waves.run(lambda folder: figures, ["x.py", str(tmp_path)])
    assert stop.value.code == 1
    report = capsys.readouterr()
    assert report.out == ""
    assert "x.py: b is not finite" in report.err


def test_run_reports_data_errors(capsys, tmp_path):
    def measure(folder):
        return waves.read(folder / "none.dat")

    with pytest.raises(SystemExit) as stop:
        waves.run(measure, ["x.py", str(tmp_path)])
    assert stop.value.code == 1
    assert "none.dat: file not found" in capsys.readouterr().err
