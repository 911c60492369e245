import math
import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import input_cases  # noqa: E402

NAMES = ["early_db", "settled_db", "shift_db", "drv_room_v"]


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crest_high")
    input_cases.crest_high(folder / "crest_high.dat", early=0.9, late=1.05)
    return folder


def copy(good, tmp_path):
    shutil.copy(good / "crest_high.dat", tmp_path / "crest_high.dat")
    return tmp_path / "crest_high.dat"


# FIGURES

def test_known_answer(good):
    figures = harness.figures(harness.run("crest_high", signoff_dir=good))
    assert [name for name, _ in figures] == NAMES
    values = dict(figures)
    assert values["early_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)
    assert values["settled_db"] == pytest.approx(20 * math.log10(1.05), abs=1e-3)
    assert values["shift_db"] == pytest.approx(20 * math.log10(0.9 / 1.05), abs=2e-3)
    assert values["drv_room_v"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("early, late", [(0.9, 1.05), (1.05, 0.9)])
def test_shift_keeps_its_sign(tmp_path, early, late):
    input_cases.crest_high(tmp_path / "crest_high.dat", early=early, late=late)
    values = dict(harness.figures(harness.call("crest_high", tmp_path)))
    assert values["shift_db"] == pytest.approx(20 * math.log10(early / late), abs=2e-3)


@pytest.mark.parametrize("low_room, top_room, expected", [(0.5, 0.2, 0.2), (0.2, 0.5, 0.2), (0.7, 0.4, 0.4)])
def test_room_is_the_nearer_rail(tmp_path, low_room, top_room, expected):
    input_cases.crest_high(tmp_path / "crest_high.dat", early=1.0, late=1.0,
                           low_room=low_room, top_room=top_room)
    values = dict(harness.figures(harness.call("crest_high", tmp_path)))
    assert values["drv_room_v"] == pytest.approx(expected, abs=1e-3)


def test_room_counts_the_early_window(tmp_path):
    # DRV swings 0.3 V less once settled, so only the early window holds the least room.
    input_cases.crest_high(tmp_path / "crest_high.dat", early=1.0, late=1.0, low_room=0.3,
                           top_room=0.6, narrow_late=True)
    values = dict(harness.figures(harness.call("crest_high", tmp_path)))
    assert values["drv_room_v"] == pytest.approx(0.3, abs=1e-3)


# FAILURES

def test_late_window_past_the_end_fails(tmp_path):
    input_cases.crest_high(tmp_path / "crest_high.dat", early=1.0, late=1.0, tlate=75e-6)
    result = harness.call("crest_high", tmp_path)
    assert harness.failed(result)
    assert "outside the run" in result.stderr


def test_windows_out_of_order_fail(tmp_path):
    input_cases.crest_high(tmp_path / "crest_high.dat", early=1.0, late=1.0, tearly=70e-6, tlate=30e-6)
    result = harness.call("crest_high", tmp_path)
    assert harness.failed(result)
    assert "is not before" in result.stderr


def test_no_signal_fails(tmp_path):
    input_cases.crest_high(tmp_path / "crest_high.dat", early=1.0, late=1.0, amplitude=0.0)
    result = harness.call("crest_high", tmp_path)
    assert harness.failed(result)
    assert "no signal" in result.stderr


def test_missing_file_fails(tmp_path):
    result = harness.run("crest_high", tmp_path)
    assert harness.failed(result)
    assert "crest_high.dat: file not found" in result.stderr


@pytest.mark.parametrize("column", ["time", "out", "src", "vcm", "vdd", "drv", "period", "tearly", "tlate"])
def test_missing_column_fails(good, tmp_path, column):
    harness.drop_column(copy(good, tmp_path), column)
    result = harness.call("crest_high", tmp_path)
    assert harness.failed(result)
    assert f"no column {column}" in result.stderr


@pytest.mark.parametrize("word", ["oops", "nan"])
def test_garbled_line_fails(good, tmp_path, word):
    harness.garble(copy(good, tmp_path), word)
    result = harness.run("crest_high", tmp_path)
    assert harness.failed(result)
    assert "crest_high.dat:6:" in result.stderr
