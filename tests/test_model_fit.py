import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT / "tb" / "post"), str(ROOT / "tb" / "model")]

import fit  # noqa: E402
from waves import DataError  # noqa: E402

UT = 0.02585


# DIODE LAW

def test_ekv_fit_recovers_its_parameters():
    voltage = np.linspace(0.45, 1.6, 40)
    current = fit.ekv(voltage, 2e-7, 0.72, 1.4, UT)
    scale, threshold, slope = fit.fit_ekv(voltage, current, UT)
    assert scale == pytest.approx(2e-7, rel=1e-3)
    assert threshold == pytest.approx(0.72, abs=1e-3)
    assert slope == pytest.approx(1.4, rel=1e-3)


def test_ekv_fit_refuses_a_zero_current():
    voltage = np.linspace(0.45, 1.6, 10)
    current = fit.ekv(voltage, 2e-7, 0.72, 1.4, UT)
    current[3] = 0
    with pytest.raises(DataError, match="positive"):
        fit.fit_ekv(voltage, current, UT)


def test_ekv_fit_refuses_data_off_the_law():
    voltage = np.linspace(0.45, 1.6, 20)
    current = fit.ekv(voltage, 2e-7, 0.72, 1.4, UT) * np.where(np.arange(20) % 2, 3.0, 1.0)
    with pytest.raises(DataError, match="misses"):
        fit.fit_ekv(voltage, current, UT)


# SMALL-SIGNAL FITS

def test_power_law_recovers_exponent_and_value():
    bias = np.array([1e-6, 3e-6, 1e-5])
    value, exponent = fit.fit_power(bias, 2e-5 * (bias / 3e-6) ** 0.55, 3e-6)
    assert value == pytest.approx(2e-5, rel=1e-9)
    assert exponent == pytest.approx(0.55, rel=1e-9)


def test_load_fit_recovers_its_branches():
    freq = np.logspace(4, 7.3, 67)
    gain = 4.6e-4 / fit.load(freq, 1.6e-5, 4.5e-12, 1.2e-12, 5e3)
    conductance, gate, series, resistor = fit.fit_load(freq, gain, 4.6e-4)
    assert conductance == pytest.approx(1.6e-5, rel=1e-3)
    assert gate == pytest.approx(4.5e-12, rel=1e-3)
    assert series == pytest.approx(1.2e-12, rel=1e-3)
    assert resistor == pytest.approx(5e3, rel=1e-3)


def test_load_fit_refuses_an_inductive_load():
    freq = np.logspace(4, 7.3, 67)
    gain = 4.6e-4 / (1.7e-5 - 2j * np.pi * freq * 5.4e-12)
    with pytest.raises(DataError, match="DRV load"):
        fit.fit_load(freq, gain, 4.6e-4)


def test_rest_fit_recovers_share_and_pole():
    freq = np.logspace(4, 7, 61)
    ratio = fit.rest_share(freq, 0.05, 2.5e-6)
    share, tau = fit.fit_rest(freq, ratio)
    assert share == pytest.approx(0.05, abs=1e-4)
    assert tau == pytest.approx(2.5e-6, rel=1e-3)


def test_rest_fit_refuses_a_flat_ratio_that_no_pole_gives():
    freq = np.logspace(4, 7, 61)
    ratio = np.where(freq < 1e6, 0.1, 0.9)
    with pytest.raises(DataError, match="rest gate"):
        fit.fit_rest(freq, ratio)


# LAW FACTOR

def sine_case(law, bias, drift=0.0):
    time = np.arange(0, 40e-6, 5e-9)
    current = 1.9 * bias * np.sin(2 * np.pi * 1e6 * time)
    total = law * current ** 2 / (8 * bias) * (1 + drift * time / 40e-6) + 2 * 0.001 * bias
    return time, current, total


@pytest.mark.parametrize("law", [1.15, 0.9])
def test_law_factor_known_answer(law):
    time, current, total = sine_case(law, 3.5e-6)
    value = fit.law_factor(time, current, total, 3.5e-6, 0.001, 1e-6, 30e-6)
    assert value == pytest.approx(law, rel=1e-4)


def test_law_factor_refuses_a_drifting_window():
    time, current, total = sine_case(1.15, 3.5e-6, drift=0.2)
    with pytest.raises(DataError, match="not settled"):
        fit.law_factor(time, current, total, 3.5e-6, 0.001, 1e-6, 30e-6)


def test_law_factor_refuses_a_short_window():
    time, current, total = sine_case(1.15, 3.5e-6)
    with pytest.raises(DataError, match="whole periods"):
        fit.law_factor(time, current, total, 3.5e-6, 0.001, 1e-6, 35e-6)


# DECK ASSEMBLY

def test_header_lines_keep_the_corner_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.lib models.lib mos_ss\n.option seed=1\n.temp -40\n.param vdd=3.0\n")
    assert fit.header_lines(header) == [".option seed=1", ".temp -40", ".param vdd=3.0"]


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=3.3\n")
    with pytest.raises(DataError, match="no .temp"):
        fit.header_lines(header)


def test_bench_body_drops_title_includes_and_end():
    lines = fit.body(ROOT / "tb" / "convert.sp")
    assert not any(line.lstrip().lower().startswith((".include", ".lib")) for line in lines)
    assert lines[-1].strip().lower() != ".end"
    assert any(line.startswith("XDUT") for line in lines)


def test_interpolation_refuses_to_extrapolate():
    with pytest.raises(DataError, match="outside"):
        fit.at([1.0, 2.0], [1.0, 2.0], 2.5)


def test_fit_without_its_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "model" / "fit.py")], cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_pole_fit_finds_the_corner():
    freq = np.logspace(3, 7, 81)
    ratio = 0.9 / (1 + 2j * np.pi * freq * 7e-6)
    assert fit.fit_pole(freq, ratio) == pytest.approx(7e-6, rel=0.01)


def test_pole_fit_refuses_a_flat_ratio():
    freq = np.logspace(3, 7, 81)
    with pytest.raises(DataError, match="never falls"):
        fit.fit_pole(freq, np.ones_like(freq))


# DRV'S LEVEL AND SWING

def level_case(gain=39.0, rest=2.24):
    dx = np.arange(-0.2, 0.2001, 0.5e-3)
    return dx, np.clip(rest + gain * dx, 0.8, 3.29)


def test_level_fit_recovers_gain_and_rest():
    gain, rest = fit.fit_level(*level_case())
    assert gain == pytest.approx(39.0, rel=1e-6)
    assert rest == pytest.approx(2.24, abs=1e-6)


def test_level_fit_refuses_a_sweep_that_misses_zero():
    dx, drv = level_case()
    with pytest.raises(DataError, match="fewer than 5"):
        fit.fit_level(dx[dx > 0.01], drv[dx > 0.01])


def test_level_fit_refuses_a_bent_curve():
    dx = np.arange(-0.01, 0.0101, 0.5e-3)
    with pytest.raises(DataError, match="no line"):
        fit.fit_level(dx, 2.24 + 39 * dx + 4e5 * dx ** 2)


def test_tail_fit_recovers_the_tail():
    current = 59e-6 * math.tanh(5e-4 * 0.3 / 59e-6)
    assert fit.fit_tail(current, 5e-4) == pytest.approx(59e-6, rel=1e-9)


def test_tail_fit_refuses_more_current_than_the_gain_allows():
    with pytest.raises(DataError, match="does not fit"):
        fit.fit_tail(2e-4, 5e-4)


def test_rolloff_fit_recovers_offset_and_width():
    distance = np.linspace(0, 0.6, 301)
    offset, width = fit.fit_rolloff(distance, fit.rolloff(distance - 0.01, 0.2))
    assert offset == pytest.approx(0.01, abs=1e-6)
    assert width == pytest.approx(0.2, rel=1e-5)


def test_rolloff_fit_refuses_a_step():
    distance = np.linspace(0, 0.6, 301)
    with pytest.raises(DataError, match="fewer than 4"):
        fit.fit_rolloff(distance, np.where(distance > 0.1, 1.0, 0.0))


def test_rolloff_fit_refuses_a_shape_off_the_law():
    distance = np.linspace(0, 0.6, 301)
    share = np.clip(distance / 0.3, 0, 1) ** 3
    with pytest.raises(DataError, match="misses"):
        fit.fit_rolloff(distance, share)


STAGE = {"vdd": 3.3, "vref": 1.65, "rest": 2.24, "gm": 5e-4, "gain": 39.0}


def stage_case(tail=59e-6, dhigh=0.2, floor=0.55, wlow=0.09, source_scale=1.0, gap=0.0):
    """The output stage currents that the model itself draws in the three copies."""
    vout = np.linspace(0, STAGE["vdd"], 501)
    top = fit.rolloff(STAGE["vdd"] - gap - vout, dhigh)
    bottom = fit.rolloff(vout - floor, wlow)

    def net(dx):
        share = fit.steering(dx, vout, STAGE["rest"], STAGE["gm"], STAGE["gain"], tail)
        return tail * ((1 - (1 - share) * bottom / 2) * top - (1 - share) * bottom / 2)

    return vout, net(0.0), source_scale * net(fit.STEER), -net(-fit.STEER)


def test_stage_fit_recovers_tail_and_roll_offs():
    tail, dhigh, dlow, wlow = fit.fit_stage(*stage_case(), **STAGE)
    assert tail == pytest.approx(59e-6, rel=1e-3)
    assert dhigh == pytest.approx(0.2, rel=0.02)
    assert dlow == pytest.approx(1.65 - 0.55, abs=0.01)
    assert wlow == pytest.approx(0.09, rel=0.05)


@pytest.mark.parametrize("scale", [0.7, 1.4])
def test_stage_fit_refuses_unequal_halves_of_one_tail(scale):
    with pytest.raises(DataError, match="one tail"):
        fit.fit_stage(*stage_case(source_scale=scale), **STAGE)


def test_stage_fit_refuses_a_sweep_short_of_vdd():
    vout, balanced, source, sink = stage_case()
    keep = vout < 3.0
    with pytest.raises(DataError, match="not from VSS to VDD"):
        fit.fit_stage(vout[keep], balanced[keep], source[keep], sink[keep], **STAGE)


def test_stage_fit_refuses_a_mirror_that_stops_short_of_vdd():
    with pytest.raises(DataError, match="vanishes"):
        fit.fit_stage(*stage_case(gap=0.05), **STAGE)


# IMBALANCE AFTER A STEP OF IB

def imbalance_case(share, rest=2e-9, step=9e-6, tau=7.5e-6):
    time = np.arange(0, 40e-6, 10e-9)
    after = np.clip(time - 5e-6, 0, None)
    return time, rest + share * step * (after / tau) * np.exp(-after / tau)


@pytest.mark.parametrize("share", [-0.065, 0.04])
def test_imbalance_fit_keeps_the_charge_and_its_sign(share):
    time, current = imbalance_case(share)
    value = fit.fit_imbalance(time, current, 5e-6, 9e-6, 7.5e-6, span=35e-6)
    assert value == pytest.approx(share * (1 - math.exp(-35 / 7.5) * (1 + 35 / 7.5)), rel=1e-3)


def test_imbalance_fit_refuses_a_run_that_ends_early():
    time, current = imbalance_case(-0.065)
    keep = time < 20e-6
    with pytest.raises(DataError, match="does not hold the step"):
        fit.fit_imbalance(time[keep], current[keep], 5e-6, 9e-6, 7.5e-6)
