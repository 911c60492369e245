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
