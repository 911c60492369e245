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


def crest(path, gain, sign=1, tmeas=CREST_TMEAS, amplitude=1.0):
    period = CREST_PERIOD
    corners, shape = crest_pulses(sign)
    starts = np.arange(0, CREST_END, period)
    vertices = (starts[:, None] + corners[None, :-1]).ravel()
    drv_peaks = np.arange(0.25, CREST_END / period * 4, 0.5) * period / 4
    time = make_cases.uneven_grid(CREST_END, period / 400, np.concatenate((vertices, drv_peaks)))
    signal = amplitude * np.interp(time % period, corners, shape)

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
