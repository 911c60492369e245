import math

import numpy as np

import make_cases

VCM = 1.65


# CREST (crest.dat)

CREST_PERIOD = 10e-6
CREST_PEAK = 0.84  # V, the large pulse
CREST_TMEAS = 41e-6
CREST_END = 80e-6
CREST_DRV = (1.1, 2.3)  # V, swing of DRV after tmeas


def crest_pulses(sign):
    """One period of two triangle pulses with equal areas: crest sqrt(10), mean zero."""
    period = CREST_PERIOD
    times = np.array([0, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0]) * period
    values = np.array([0, CREST_PEAK, 0, 0, -CREST_PEAK / 2, 0, 0]) * sign
    return times, values


def crest_expected(gain):
    rms = CREST_PEAK / math.sqrt(10)
    return {
        "error_db": 20 * math.log10(gain),
        "crest": math.sqrt(10),
        "vrms": rms,
        "drv_min_v": CREST_DRV[0],
        "drv_max_v": CREST_DRV[1],
    }


def crest_input(end, sign, amplitude):
    """Time grid through every vertex of the pulses and every peak of DRV, and the input on it."""
    period = CREST_PERIOD
    corners, shape = crest_pulses(sign)
    starts = np.arange(0, end, period)
    vertices = (starts[:, None] + corners[None, :-1]).ravel()
    drv_peaks = np.arange(0.25, end / period * 4, 0.5) * period / 4
    time = make_cases.uneven_grid(end, period / 400, np.concatenate((vertices, drv_peaks)))
    return time, amplitude * np.interp(time % period, corners, shape)


def crest(path, gain, sign=1, tmeas=CREST_TMEAS, amplitude=1.0):
    period = CREST_PERIOD
    time, signal = crest_input(CREST_END, sign, amplitude)

    # The output starts far above its level, so a window that begins too early is caught.
    level = gain * CREST_PEAK / math.sqrt(10)
    out = level * (1 + 0.05 * np.sin(2 * np.pi * time / period) + 3 * np.exp(-time / 3e-6))

    # DRV swings wider before tmeas, so a script that ignores the window reads 0.5 and 2.9 V.
    middle, half = sum(CREST_DRV) / 2, (CREST_DRV[1] - CREST_DRV[0]) / 2
    swing = np.where(time < CREST_TMEAS - 2e-6, 2 * half, half)
    drv = middle + swing * np.sin(8 * np.pi * time / period)

    constant = np.ones_like(time)
    make_cases.write(path, [
        ("time", time),
        ("out", out),
        ("src", VCM + signal),
        ("vcm", VCM * constant),
        ("drv", drv),
        ("period", period * constant),
        ("tmeas", tmeas * constant),
    ])


# CREST FROM A SUPPLY RAMP (crest_high.dat)

HIGH_EARLY = 30e-6
HIGH_LATE = 70e-6
HIGH_END = 90e-6
HIGH_VDD = 3.3
HIGH_CENTRE = 2.0  # V, DRV's level


def crest_high(path, early, late, low_room=0.5, top_room=0.8, narrow_late=False, amplitude=1.0,
               tearly=HIGH_EARLY, tlate=HIGH_LATE):
    """Crest pulses with the output at gain early up to the middle of the run and late after it.

    DRV swings from low_room above VSS to top_room below VDD in the early window, and in the
    late window as well unless narrow_late, when it swings 0.3 V less on each side there.
    """
    period = CREST_PERIOD
    time, signal = crest_input(HIGH_END, 1, amplitude)

    rms = CREST_PEAK / math.sqrt(10)
    gain = np.where(time < 0.5 * (HIGH_EARLY + HIGH_LATE), early, late)
    out = gain * rms * (1 + 0.05 * np.sin(2 * np.pi * time / period))

    low, high = low_room, HIGH_VDD - top_room
    middle, half = (low + high) / 2, (high - low) / 2
    if narrow_late:
        half = np.where(time < 0.5 * (HIGH_EARLY + HIGH_LATE), half, half - 0.3)
    drv = middle + half * np.sin(8 * np.pi * time / period)

    constant = np.ones_like(time)
    make_cases.write(path, [
        ("time", time),
        ("out", out),
        ("src", VCM + signal),
        ("vcm", VCM * constant),
        ("vdd", HIGH_VDD * constant),
        ("drv", drv),
        ("period", period * constant),
        ("tearly", tearly * constant),
        ("tlate", tlate * constant),
    ])


# OFFSET (offset_*.dat)

OFFSETS = {"0": 0.0, "m10": -0.01, "p10": 0.01, "m50": -0.05, "p50": 0.05}
OFFSET_VRMS = 0.1
OFFSET_FREQ = 1e6


def offset_run(path, gain, offset, tmeas_periods=5.1):
    period = 1 / OFFSET_FREQ
    stop = 12.75 * period
    peaks = np.arange(0.25, 13, 0.5) * period
    time = make_cases.uneven_grid(stop, period / 80, peaks[peaks < stop])
    ramp = np.minimum(time / (4 * period), 1.0)
    out = gain * OFFSET_VRMS * ramp + 0.005 * np.sin(2 * np.pi * OFFSET_FREQ * time)

    constant = np.ones_like(time)
    make_cases.write(path, [
        ("time", time),
        ("out", out),
        ("idd", 150e-6 * constant),
        ("vrms", OFFSET_VRMS * constant),
        ("freq", OFFSET_FREQ * constant),
        ("tmeas", tmeas_periods * period * constant),
        ("offset", offset * constant),
    ])


def offset(folder, gains, held=None):
    """gains and held map each run's stem (0, m10, ...) to its gain and the offset its file claims."""
    held = {**OFFSETS, **(held or {})}
    for stem, gain in gains.items():
        offset_run(folder / f"offset_{stem}.dat", gain, held[stem])


def offset_expected(gains):
    error = {stem: 20 * math.log10(gain) for stem, gain in gains.items()}
    return [
        ("error_db", error["0"]),
        ("shift_db", error["m10"] - error["0"]),
        ("shift_db", error["p10"] - error["0"]),
            ("shift50_db", error["m50"] - error["0"]),
        ("shift50_db", error["p50"] - error["0"]),
    ]
