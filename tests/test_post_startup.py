import math
import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import supply_cases  # noqa: E402
import waves  # noqa: E402

END = supply_cases.STARTUP_END
READ = supply_cases.STARTUP_TREAD
RAMP = supply_cases.SUPPLY_RAMP
SETTLE = supply_cases.STARTUP_SETTLE
BAND = 10 ** (1 / 20)


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    supply_cases.startup(folder / "startup.dat", gain=1.05)
    return folder


def copy(good, tmp_path):
    shutil.copy(good / "startup.dat", tmp_path / "startup.dat")
    return tmp_path / "startup.dat"


# KNOWN ANSWERS

def test_known_answer(good):
    figures = harness.figures(harness.run("startup", signoff_dir=good))
    assert [name for name, _ in figures] == ["error_db", "settled_db", "powerup_us"]
    assert figures[0][1] == pytest.approx(20 * math.log10(1.05), abs=2e-4)
    assert figures[1][1] == pytest.approx(20 * math.log10(1.05), abs=2e-4)
    assert figures[2][1] == pytest.approx(supply_cases.startup_expected(1.05), abs=5e-3)


@pytest.mark.parametrize("early, late", [(1.05, 0.95), (0.95, 1.05)])
def test_reading_and_settled_level_apart(tmp_path, early, late):
    # The gain changes between the two windows, so each figure must read its own window.
    supply_cases.startup(tmp_path / "startup.dat", gain=early, late=late)
    values = dict(harness.figures(harness.call("startup", tmp_path)))
    assert values["error_db"] == pytest.approx(20 * math.log10(early), abs=2e-4)
    assert values["settled_db"] == pytest.approx(20 * math.log10(late), abs=2e-4)


@pytest.mark.parametrize("gain, rise, tramp", [
    (1.05, False, 8e-6),
    (0.95, False, RAMP),
    (0.95, True, RAMP),
    (1.0, True, 8e-6),
])
def test_powerup_known_answer(tmp_path, gain, rise, tramp):
    supply_cases.startup(tmp_path / "startup.dat", gain=gain, rise=rise, tramp=tramp)
    values = dict(harness.figures(harness.call("startup", tmp_path)))
    assert values["powerup_us"] == pytest.approx(
        supply_cases.startup_expected(gain, rise, tramp), abs=5e-3)


def test_powerup_closed_form():
    # The output leaves the band for the last time within a ripple period of where its ripple
    # peak (kick) or trough (rise) meets the band's edge.
    ripple = supply_cases.STARTUP_RIPPLE
    vrms = supply_cases.STARTUP_VRMS
    kick = supply_cases.STARTUP_KICK

    fall = (BAND - 1.05 * (1 + ripple)) * vrms / kick
    expected = SETTLE - (SETTLE - RAMP) * fall - RAMP
    assert supply_cases.startup_expected(1.05) == pytest.approx(1e6 * expected, abs=0.5)

    fall = 1 - 1 / (BAND * 0.95 * (1 - ripple))
    expected = SETTLE - (SETTLE - RAMP) * fall - RAMP
    assert supply_cases.startup_expected(0.95, rise=True) == pytest.approx(1e6 * expected, abs=0.5)


def test_argument_names_the_folder(good):
    assert harness.figures(harness.run("startup", good)) == \
        harness.figures(harness.run("startup", signoff_dir=good))


def test_gain_below_one(tmp_path):
    supply_cases.startup(tmp_path / "startup.dat", gain=0.95)
    values = dict(harness.figures(harness.run("startup", tmp_path)))
    assert values["error_db"] == pytest.approx(20 * math.log10(0.95), abs=2e-4)


def test_early_tmeas_takes_in_the_kick(tmp_path):
    # From 20 us the window holds the tail of the start-up kick, which lifts the mean about ninefold.
    supply_cases.startup(tmp_path / "startup.dat", gain=1.0, tmeas=20e-6)
    values = dict(harness.figures(harness.run("startup", tmp_path)))
    assert values["error_db"] > 10


# FAILURES

def test_too_few_periods_fails(tmp_path):
    supply_cases.startup(tmp_path / "startup.dat", gain=1.0, tmeas=READ - 1.5e-6)
    result = harness.call("startup", tmp_path)
    assert harness.failed(result)
    assert "1 whole periods" in result.stderr


def test_negative_output_fails(tmp_path):
    supply_cases.startup(tmp_path / "startup.dat", gain=-1.0)
    result = harness.call("startup", tmp_path)
    assert harness.failed(result)
    assert "not positive" in result.stderr


@pytest.mark.parametrize("tmeas, message", [(-1e-6, "not positive"), (READ, "not in order"),
                                            (END + 10e-6, "not in order")])
def test_tmeas_outside_its_place_fails(tmp_path, tmeas, message):
    supply_cases.startup(tmp_path / "startup.dat", gain=1.0, tmeas=tmeas)
    result = harness.call("startup", tmp_path)
    assert harness.failed(result)
    assert message in result.stderr


@pytest.mark.parametrize("tread, tlate", [(supply_cases.STARTUP_TLATE + 1e-6, supply_cases.STARTUP_TLATE),
                                          (READ, END), (READ, END + 5e-6)])
def test_windows_out_of_order_fail(tmp_path, tread, tlate):
    supply_cases.startup(tmp_path / "startup.dat", gain=1.0, tread=tread, tlate=tlate)
    result = harness.call("startup", tmp_path)
    assert harness.failed(result)
    assert "not in order" in result.stderr


@pytest.mark.parametrize("gain, rise", [(1.12, False), (0.85, True)])
def test_output_outside_band_at_end_fails(tmp_path, gain, rise):
    # With 5 % of ripple a gain of 1.12 peaks above the band and one of 0.85 dips below it.
    supply_cases.startup(tmp_path / "startup.dat", gain=gain, rise=rise)
    result = harness.call("startup", tmp_path)
    assert harness.failed(result)
    assert "still outside 1 dB" in result.stderr


@pytest.mark.parametrize("tramp, message", [(-1e-6, "not positive"), (END + 10e-6, "not in order")])
def test_tramp_outside_run_fails(tmp_path, tramp, message):
    supply_cases.startup(tmp_path / "startup.dat", gain=1.0, tramp=tramp)
    result = harness.call("startup", tmp_path)
    assert harness.failed(result)
    assert "tramp" in result.stderr and message in result.stderr


def test_missing_file_fails(tmp_path):
    result = harness.run("startup", tmp_path)
    assert harness.failed(result)
    assert "startup.dat: file not found" in result.stderr


def test_no_folder_fails():
    assert harness.failed(harness.run("startup"))


@pytest.mark.parametrize("column", ["time", "out", "vrms", "freq", "tmeas", "tread", "tlate", "tramp"])
def test_missing_column_fails(good, tmp_path, column):
    harness.drop_column(copy(good, tmp_path), column)
    result = harness.call("startup", tmp_path)
    assert harness.failed(result)
    assert f"no column {column}" in result.stderr


def test_garbled_line_fails(good, tmp_path):
    harness.garble(copy(good, tmp_path))
    result = harness.run("startup", tmp_path)
    assert harness.failed(result)
    assert "not a number" in result.stderr
    with pytest.raises(waves.DataError, match="not a number"):
        waves.read(tmp_path / "startup.dat")
