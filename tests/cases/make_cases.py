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
STEP_BUMP = 1.5e-6  # time from the up-step to the top of its overshoot pulse
STEP_DIP = 3e-6  # time from the down-step to the bottom of its undershoot pulse


def step_wave(time, tau_up, tau_down, high, ripple=STEP_RIPPLE, bump=0.0, dip=0.0):
    rise = high + (STEP_LOW - high) * np.exp(-(time - STEP_UP) / tau_up)
    at_down = high + (STEP_LOW - high) * math.exp(-(STEP_DOWN - STEP_UP) / tau_up)
    fall = STEP_LOW + (at_down - STEP_LOW) * np.exp(-(time - STEP_DOWN) / tau_down)

    # Pulses of x e^(1 - x), of height bump * high and depth dip * STEP_LOW, add an overshoot and an undershoot.
    up = np.maximum(time - STEP_UP, 0.0) / STEP_BUMP
    down = np.maximum(time - STEP_DOWN, 0.0) / STEP_DIP
    rise = rise + bump * high * up * np.exp(1 - up)
    fall = fall - dip * STEP_LOW * down * np.exp(1 - down)

    level = np.where(time < STEP_UP, STEP_LOW, np.where(time < STEP_DOWN, rise, fall))
    return level * (1 + ripple * np.sin(4 * np.pi * STEP_FREQ * time + 0.7))


def step(path, tau_up, tau_down, high=0.3, ripple=STEP_RIPPLE, bump=0.0, dip=0.0):
    period = 1 / STEP_FREQ
    time = uneven_grid(STEP_END, period / 40, [STEP_UP, STEP_DOWN])
    constant = np.ones_like(time)
    write(path, [
        ("time", time),
        ("out", step_wave(time, tau_up, tau_down, high, ripple, bump, dip)),
        ("tup", STEP_UP * constant),
        ("tdown", STEP_DOWN * constant),
        ("freq", STEP_FREQ * constant),
    ])


def step_expected(tau_up, tau_down, high=0.3, bump=0.0, dip=0.0):
    """Figures of the closed-form wave, found on a 20 ps grid."""
    span = 5 / STEP_FREQ
    band = 10 ** (1 / 20)
    figures = {}
    for name, start, stop in [("up", STEP_UP, STEP_DOWN), ("down", STEP_DOWN, STEP_END)]:
        dense = np.linspace(stop - span, stop, 250001)
        final = np.mean(step_wave(dense, tau_up, tau_down, high, bump=bump, dip=dip)[:-1])
        time = np.arange(start, stop, 20e-12)
        wave = step_wave(time, tau_up, tau_down, high, bump=bump, dip=dip)
        outside = np.flatnonzero((wave < final / band) | (wave > final * band))
        figures[f"settle_{name}_us"] = 0.0 if outside.size == 0 else 1e6 * (time[outside[-1]] - start)
        if name == "up":
            figures["overshoot"] = wave.max() / final
        else:
            figures["undershoot_db"] = 20 * math.log10(wave.min() / final)
    return figures


# LOOP GAIN (loop_*.dat)

def loop(path, a0, f1, f2, start=10.0, stop=1e9, sign=1, offset=2e-6):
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
    # operating point of the run, X - Y, beside it
    name = Path(path).name.replace("loop_", "op_", 1)
    write(Path(path).with_name(name), [("time", [0.0]), ("offset", [offset])])


def loop_expected(a0, f1, f2):
    # |T| = 1 is a quadratic in fc^2.
    a, b = 1 / f1 ** 2, 1 / f2 ** 2
    u = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - a0 ** 2))) / (2 * a * b)
    fc = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))
    t1mhz = a0 / math.sqrt((1 + (1e6 / f1) ** 2) * (1 + (1e6 / f2) ** 2))
    return {"pm_deg": margin, "t1mhz": t1mhz, "fc_mhz": fc / 1e6}


# SQUARER (sq_dc.dat, sq_tran_lo.dat, sq_tran_mid.dat, sq_tran_hi.dat)

SQUARER_IB = {"lo": 1.07e-6, "mid": 3.57e-6, "hi": 10.7e-6}


def sq_dc(path, terms):
    """A sweep of ib whose DC-term error is terms[level] at each level's ib, linear in between."""
    anchors = np.array(list(SQUARER_IB.values()))
    # Uneven steps, as a sweep that lands on every level would have.
    ib = np.unique(np.concatenate([np.linspace(anchors[0], anchors[1], 26),
                                   np.linspace(anchors[1], anchors[2], 32)]))
    error = np.interp(ib, anchors, [terms[level] for level in SQUARER_IB])
    write(path, [
        ("ib", ib),
        ("isum", 2 * ib * (1 + error)),
    ])


def sq_tran(path, level, dc, law, freq=1e6, periods=20, tmeas_periods=30.2, drift=0.0, leak=0.0):
    """Isum = 2 ib (1 + dc) + (1 + law) i^2 / (8 ib) from tmeas on, with i a sine of 1.9 ib.

    Before tmeas Isum is far off, so a script that ignores tmeas is caught. drift adds a slow
    rise of the law, in parts per period, starting at tmeas. leak adds that fraction of i/2,
    lagging by 60 degrees, as a slow sum mirror would pass it."""
    ib = SQUARER_IB[level]
    period = 1 / freq
    tmeas = tmeas_periods * period
    stop = tmeas + periods * period + 0.45 * period
    time = uneven_grid(stop, period / 80)
    current = 1.9 * ib * np.sin(2 * np.pi * freq * time + 0.4)
    gain = 1 + law + drift * np.maximum(time - tmeas, 0) / period
    total = np.where(time < tmeas, 0.5 * ib, 2 * ib * (1 + dc) + gain * current ** 2 / (8 * ib))
    total = total + leak * 0.95 * ib * np.sin(2 * np.pi * freq * time + 0.4 - np.pi / 3)
    constant = np.ones_like(time)
    write(path, [
        ("time", time),
        ("i", current),
        ("isum", total),
        ("ib", ib * constant),
        ("freq", freq * constant),
        ("tmeas", tmeas * constant),
    ])


def sq_law_expected(dc, law):
    """law_1mhz_pct of sq_tran: the DC-term error counts against the mean of i^2 / (8 ib)."""
    ideal = 1.9 ** 2 / 2 / 8  # in units of ib
    return 100 * (law + 2 * dc / ideal)


def squarer(folder, terms=None, dcs=None, laws=None, leak=0.3):
    terms = terms or {"lo": 0.004, "mid": 0.002, "hi": -0.003}
    dcs = dcs or {"lo": 0.004, "mid": 0.002, "hi": -0.003}
    laws = laws or {"lo": 0.15, "mid": 0.08, "hi": -0.04}
    sq_dc(Path(folder) / "sq_dc.dat", terms)
    for level in SQUARER_IB:
        sq_tran(Path(folder) / f"sq_tran_{level}.dat", level, dcs[level], laws[level])
    sq_tran(Path(folder) / "sq_tran_500k.dat", "mid", dcs["mid"], laws["mid"], freq=5e5, leak=leak)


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
    squarer(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    write_all(sys.argv[1])
