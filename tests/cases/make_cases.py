"""Generates synthetic ngspice wrdata files for the tests of tb/post.

Run by hand as `python3 tests/cases/make_cases.py FOLDER` to get one file of
every kind in FOLDER, then point a script at it.
"""

import math
import sys
from pathlib import Path

import numpy as np

GOLDEN = (math.sqrt(5) - 1) / 2


# WRDATA FORMAT

def write(path, columns):
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)

    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in zip(*data):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def uneven_grid(stop, step, marks=()):
    # Steps swing between 0.3 and 1.7 times the nominal step, as a simulator's would.
    lengths = step * (0.3 + 1.4 * ((np.arange(int(3 * stop / step)) * GOLDEN) % 1.0))
    time = np.concatenate(([0.0], np.cumsum(lengths)))
    time = time[time < stop]
    return np.unique(np.concatenate((time, [stop], np.asarray(marks, dtype=float))))


# DETECTOR (convert.dat, wide_*.dat)

DETECTOR_LEVEL = 0.1   # mean output, V
DETECTOR_RIPPLE = 0.005  # ripple amplitude, V
DETECTOR_IDD = 150e-6


def detector(path, gain, freq=1e6, level=DETECTOR_LEVEL, tmeas_periods=5.1):
    period = 1 / freq
    stop = 12.75 * period
    peaks = np.arange(0.25, 13, 0.5) * period
    time = uneven_grid(stop, period / 80, peaks[peaks < stop])

    # Start-up ramp, then a steady output with a peak-to-peak ripple of 10 % of the mean.
    ramp = np.minimum(time / (4 * period), 1.0)
    out = level * ramp + DETECTOR_RIPPLE * np.sin(2 * np.pi * freq * time)
    idd = np.where(time < 4 * period, 400e-6,
                   DETECTOR_IDD + 20e-6 * np.sin(2 * np.pi * freq * time + 0.3))

    constant = np.ones_like(time)
    write(path, [
        ("time", time),
        ("out", out),
        ("idd", idd),
        ("vrms", abs(level) / gain * constant),
        ("freq", freq * constant),
        ("tmeas", tmeas_periods * period * constant),
    ])


# STEP (step.dat)

STEP_FREQ = 1e6
STEP_UP = 2e-6
STEP_DOWN = 22e-6
STEP_END = 62e-6
STEP_LOW = 0.03
STEP_RIPPLE = 5e-4  # relative, at twice the input frequency


def step_wave(time, tau_up, tau_down, high, ripple=STEP_RIPPLE):
    rise = high + (STEP_LOW - high) * np.exp(-(time - STEP_UP) / tau_up)
    at_down = high + (STEP_LOW - high) * math.exp(-(STEP_DOWN - STEP_UP) / tau_up)
    fall = STEP_LOW + (at_down - STEP_LOW) * np.exp(-(time - STEP_DOWN) / tau_down)
    level = np.where(time < STEP_UP, STEP_LOW, np.where(time < STEP_DOWN, rise, fall))
    return level * (1 + ripple * np.sin(4 * np.pi * STEP_FREQ * time + 0.7))


def step(path, tau_up, tau_down, high=0.3, ripple=STEP_RIPPLE):
    period = 1 / STEP_FREQ
    time = uneven_grid(STEP_END, period / 40, [STEP_UP, STEP_DOWN])
    constant = np.ones_like(time)
    write(path, [
        ("time", time),
        ("out", step_wave(time, tau_up, tau_down, high, ripple)),
        ("tup", STEP_UP * constant),
        ("tdown", STEP_DOWN * constant),
        ("freq", STEP_FREQ * constant),
    ])


def step_expected(tau_up, tau_down, high=0.3):
    """Settling times in us of the closed-form wave, found on a 20 ps grid."""
    span = 5 / STEP_FREQ
    band = 10 ** (1 / 20)
    times = {}
    for name, start, stop in [("settle_up_us", STEP_UP, STEP_DOWN),
                              ("settle_down_us", STEP_DOWN, STEP_END)]:
        dense = np.linspace(stop - span, stop, 250001)
        final = np.mean(step_wave(dense, tau_up, tau_down, high)[:-1])
        time = np.arange(start, stop, 20e-12)
        wave = step_wave(time, tau_up, tau_down, high)
        outside = np.flatnonzero((wave < final / band) | (wave > final * band))
        times[name] = 0.0 if outside.size == 0 else 1e6 * (time[outside[-1]] - start)
    return times


# LOOP GAIN (loop_*.dat)

def loop(path, a0, f1, f2, start=10.0, stop=1e9, sign=1):
    freq = np.logspace(math.log10(start), math.log10(stop), int(50 * math.log10(stop / start)) + 1)
    s = 1j * freq
    gain = a0 / ((1 + s / f1) * (1 + s / f2))

    # A frequency-dependent injection catches a script that reads ret alone.
    injected = (0.8 + 0.3j) * (1 + s / 3e8)
    write(path, [
        ("frequency", freq),
        ("ret", -sign * gain * injected),
        ("inj", injected),
    ])


def loop_expected(a0, f1, f2):
    # |T| = 1 is a quadratic in fc^2.
    a, b = 1 / f1 ** 2, 1 / f2 ** 2
    u = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - a0 ** 2))) / (2 * a * b)
    fc = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))
    t1mhz = a0 / math.sqrt((1 + (1e6 / f1) ** 2) * (1 + (1e6 / f2) ** 2))
    return {"pm_deg": margin, "t1mhz": t1mhz, "fc_mhz": fc / 1e6}


# SQUARER (sq_dc.dat, sq_tran.dat)

SQUARER_IB = 10e-6


def squarer_sum(current, dc, law):
    ib = SQUARER_IB
    inner = 2 * ib * (1 + dc) + (1 + law) * current ** 2 / (8 * ib)

    # Beyond 2 ib the law is left, so these points must not enter the figure.
    edge = 2 * ib * (1 + dc) + (1 + law) * (2 * ib) ** 2 / (8 * ib)
    outer = edge + 0.3 * (np.abs(current) - 2 * ib)
    return np.where(np.abs(current) <= 2 * ib, inner, outer)


def sq_dc(path, dc, law):
    current = np.linspace(40e-6, -40e-6, 81)  # swept downwards
    write(path, [
        ("i", current),
        ("isum", squarer_sum(current, dc, law)),
        ("ib", SQUARER_IB * np.ones_like(current)),
    ])


def sq_tran(path, dc, law, amplitude=15e-6, freq=1e6):
    period = 1 / freq
    time = uneven_grid(10.3 * period, period / 80)
    current = amplitude * np.sin(2 * np.pi * freq * time)
    total = np.where(time < 3 * period, 0.5 * SQUARER_IB, squarer_sum(current, dc, law))
    constant = np.ones_like(time)
    write(path, [
        ("time", time),
        ("i", current),
        ("isum", total),
        ("ib", SQUARER_IB * constant),
        ("freq", freq * constant),
        ("tmeas", 3.2 * period * constant),
    ])


# ONE OF EACH

def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    detector(folder / "convert.dat", gain=1.05)
    detector(folder / "wide_1.dat", gain=1.02)
    detector(folder / "wide_5.dat", gain=0.97, freq=5e6)
    step(folder / "step.dat", tau_up=2e-6, tau_down=5e-6)
    loop(folder / "loop_a.dat", 1000, 1e4, 2e7)
    loop(folder / "loop_b.dat", 1000, 1e4, 8e6)
    sq_dc(folder / "sq_dc.dat", dc=0.02, law=-0.03)
    sq_tran(folder / "sq_tran.dat", dc=0.01, law=-0.05)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    write_all(sys.argv[1])
