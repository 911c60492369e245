import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "sweeps"))

import frequency  # noqa: E402


MISSES = {("ff_hot", 0.03, 1e5): -1.5, ("tt", 0.3, 5e6): -1.2}


def error_of(corner, vrms, freq):
    return MISSES.get((corner, vrms, freq), round(-0.1 * frequency.CORNERS.index(corner) + vrms - freq / 1e7, 4))


def ripple_of(corner, vrms, freq):
    return round(1e6 / freq + vrms, 3)


def make(folder, skip=None, garble=None):
    for corner in frequency.CORNERS:
        rows = [["row", "where", "value", "unit", "netlist"]]
        for vrms in frequency.LEVELS:
            for freq in frequency.FREQUENCIES:
                where = f"{corner} freq={freq} vrms={vrms}"
                error = error_of(corner, vrms, freq)
                if (corner, vrms, freq) == skip:
                    continue
                if (corner, vrms, freq) == garble:
                    error = "0.1x"
                rows += [["function_tt", where, error, "dB", "schematic"],
                         ["conversion", where, error, "dB", "schematic"],
                         ["ripple", where, ripple_of(corner, vrms, freq), "%", "schematic"],
                         ["supply_current", where, 150.0, "uA", "schematic"]]
        spec = folder / corner / "spec"
        spec.mkdir(parents=True)
        with open(spec / "values.csv", "w", newline="") as stream:
            csv.writer(stream).writerows(rows)


def test_known_answer(tmp_path, capsys):
    make(tmp_path)
    assert frequency.main(["frequency.py", str(tmp_path)]) == 0

    with open(tmp_path / "frequency.csv", newline="") as stream:
        lines = list(csv.DictReader(stream))
    assert len(lines) == 45
    assert list(lines[0]) == ["corner", "vrms", "freq", "error_db", "ripple_pct"]
    for line in lines:
        point = line["corner"], float(line["vrms"]), float(line["freq"])
        assert float(line["error_db"]) == pytest.approx(error_of(*point))
        assert float(line["ripple_pct"]) == pytest.approx(ripple_of(*point))

    printed = capsys.readouterr().out
    assert "ff_hot     30 mV     -1.50    -0.20    -0.27    -0.37    -0.67" in printed
    assert "within 1 dB at every corner and level: 0.3 MHz, 1 MHz, 2 MHz\n" in printed


def test_missing_point_fails(tmp_path, capsys):
    make(tmp_path, skip=("ss_cold", 0.1, 2e6))
    assert frequency.main(["frequency.py", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    assert "error_db missing at ss_cold, 100 mV, 2 MHz" in message
    assert "ripple_pct missing at ss_cold, 100 mV, 2 MHz" in message
    assert not (tmp_path / "frequency.csv").exists()


def test_missing_corner_fails(tmp_path, capsys):
    make(tmp_path)
    (tmp_path / "ff_hot" / "spec" / "values.csv").unlink()
    assert frequency.main(["frequency.py", str(tmp_path)]) == 1
    assert "30 problems" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    make(tmp_path, garble=("tt", 0.3, 1e5))
    assert frequency.main(["frequency.py", str(tmp_path)]) == 1
    assert "'0.1x' is not a number" in capsys.readouterr().err


def test_repeated_point_fails(tmp_path, capsys):
    make(tmp_path)
    values = tmp_path / "tt" / "spec" / "values.csv"
    (tmp_path / "again" / "spec").mkdir(parents=True)
    (tmp_path / "again" / "spec" / "values.csv").write_text(values.read_text())
    assert frequency.main(["frequency.py", str(tmp_path)]) == 1
    assert "error_db at ('tt', 0.03, 100000.0) repeats" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path, capsys):
    assert frequency.main(["frequency.py", str(tmp_path)]) == 1
    assert "no */spec/values.csv" in capsys.readouterr().err
