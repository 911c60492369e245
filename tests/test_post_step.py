import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import make_cases  # noqa: E402
import waves  # noqa: E402


NAMES = ["settle_up_us", "settle_down_us", "overshoot", "undershoot_db"]
TOLERANCE = {"settle_up_us": 5e-3, "settle_down_us": 5e-3, "overshoot": 1e-3, "undershoot_db": 0.01}


@pytest.mark.parametrize("tau_up, tau_down, bump, dip", [
    (2e-6, 5e-6, 0.0, 0.0),
    (6e-6, 1e-6, 0.0, 0.0),
    (2e-6, 1e-6, 1.5, 0.8),
    (1e-6, 1e-6, 0.6, 0.3),
])
def test_known_answer(tmp_path, tau_up, tau_down, bump, dip):
    make_cases.step(tmp_path / "step.dat", tau_up, tau_down, bump=bump, dip=dip)
    figures = harness.figures(harness.run("step", signoff_dir=tmp_path))
    assert [name for name, _ in figures] == NAMES

    expected = make_cases.step_expected(tau_up, tau_down, bump=bump, dip=dip)
    for name, value in figures:
        assert value == pytest.approx(expected[name], abs=TOLERANCE[name])


def test_closed_form_is_close_to_plain_exponentials():
    # Ripple and the tail of the exponentials move the answer by well under 0.5 us.
    expected = make_cases.step_expected(2e-6, 5e-6)
    lower = 10 ** (-1 / 20)
    assert expected["settle_up_us"] == pytest.approx(2 * math.log(0.27 / (0.3 - 0.3 * lower)), abs=0.05)
    assert expected["settle_down_us"] == pytest.approx(5 * math.log(0.27 / (0.03 / lower - 0.03)), abs=0.5)

    # Without pulses, and with both edges settled, only the ripple lies beyond the settled level.
    expected = make_cases.step_expected(1e-6, 1e-6)
    assert expected["overshoot"] == pytest.approx(1 + make_cases.STEP_RIPPLE, abs=1e-4)
    assert expected["undershoot_db"] == pytest.approx(20 * math.log10(1 - make_cases.STEP_RIPPLE), abs=1e-3)


def test_pulses_bound_overshoot_and_undershoot():
    # At the pulse's top the output is at least the low level plus the pulse, at most the high
    # level plus the pulse. After the down-step it is at most the output 3 us after the step less
    # the dip, at least the low level less the dip.
    expected = make_cases.step_expected(2e-6, 1e-6, bump=1.5, dip=0.8)
    assert (0.03 + 0.45) / 0.3 < expected["overshoot"] < (0.3 + 0.45) / 0.3
    low = 0.03 - 0.8 * 0.03
    high = 0.03 + 0.27 * math.exp(-3) - 0.8 * 0.03
    assert 20 * math.log10(low / 0.03) < expected["undershoot_db"] < 20 * math.log10(high / 0.03)


def test_small_step_settles_at_once(tmp_path):
    make_cases.step(tmp_path / "step.dat", 2e-6, 5e-6, high=0.033)
    figures = harness.figures(harness.run("step", tmp_path))
    assert figures[:2] == [("settle_up_us", 0.0), ("settle_down_us", 0.0)]


def test_output_through_zero_fails(tmp_path):
    # A dip of 1.5 times the low level takes the output below zero after the down-step.
    make_cases.step(tmp_path / "step.dat", 2e-6, 1e-6, dip=1.5)
    result = harness.call("step", tmp_path)
    assert harness.failed(result)
    assert "lowest output" in result.stderr and "not positive" in result.stderr


def test_unsettled_output_fails(tmp_path):
    # A ripple of 15 % keeps the output outside the 1 dB band to the end.
    make_cases.step(tmp_path / "step.dat", 2e-6, 5e-6, ripple=0.15)
    result = harness.run("step", tmp_path)
    assert harness.failed(result)
    assert "still outside" in result.stderr


def test_missing_file_fails(tmp_path):
    result = harness.run("step", tmp_path)
    assert harness.failed(result)
    assert "step.dat: file not found" in result.stderr


@pytest.mark.parametrize("column", ["time", "out", "tup", "tdown", "freq"])
def test_missing_column_fails(tmp_path, column):
    make_cases.step(tmp_path / "step.dat", 2e-6, 5e-6)
    harness.drop_column(tmp_path / "step.dat", column)
    result = harness.run("step", tmp_path)
    assert harness.failed(result)
    assert f"no column {column}" in result.stderr


def test_garbled_line_fails(tmp_path):
    make_cases.step(tmp_path / "step.dat", 2e-6, 5e-6)
    harness.garble(tmp_path / "step.dat")
    result = harness.run("step", tmp_path)
    assert harness.failed(result)
    assert "not a number" in result.stderr
    with pytest.raises(waves.DataError, match="not a number"):
        waves.read(tmp_path / "step.dat")
