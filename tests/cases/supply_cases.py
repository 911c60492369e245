import math

import numpy as np

import make_cases

SUPPLY_RAMP = 5e-6


# FLOOR (floor.dat)

FLOOR_LEVEL = 0.8e-3
FLOOR_RIPPLE = 0.2e-3
FLOOR_RIPPLE_FREQ = 1.3e6
FLOOR_KICK = 0.6  # output at the end of the supply ramp, V
FLOOR_TAU = 10e-6
FLOOR_TMEAS = 100e-6
FLOOR_END = 120e-6


def floor_wave(time, level):
    # The output is thrown up while the supply ramps and then discharges, still a few uV off at tmeas.
    ramp = np.minimum(time / SUPPLY_RAMP, 1.0)
    tail = FLOOR_KICK * np.exp(-time / FLOOR_TAU)
    return ramp * (level + tail) + FLOOR_RIPPLE * np.sin(2 * np.pi * FLOOR_RIPPLE_FREQ * time)


def floor(path, level=FLOOR_LEVEL, tmeas=FLOOR_TMEAS, end=FLOOR_END):
    time = make_cases.uneven_grid(end, 20e-9)
    make_cases.write(path, [
        ("time", time),
        ("out", floor_wave(time, level)),
        ("tmeas", tmeas * np.ones_like(time)),
    ])


def floor_expected(level=FLOOR_LEVEL, tmeas=FLOOR_TMEAS, end=FLOOR_END):
    """Mean output in mV from tmeas to the end, in closed form, for a tmeas after the ramp."""
    span = end - tmeas
    omega = 2 * np.pi * FLOOR_RIPPLE_FREQ
    tail = FLOOR_KICK * FLOOR_TAU * (math.exp(-tmeas / FLOOR_TAU) - math.exp(-end / FLOOR_TAU)) / span
    ripple = FLOOR_RIPPLE * (math.cos(omega * tmeas) - math.cos(omega * end)) / (omega * span)
    return 1e3 * (level + tail + ripple)


# START-UP (startup.dat)

STARTUP_VRMS = 0.03
STARTUP_FREQ = 1e6
STARTUP_KICK = 1.5  # V
STARTUP_SETTLE = 60e-6
STARTUP_TMEAS = 100e-6
STARTUP_TREAD = 105e-6
STARTUP_STEP = 130e-6  # where the late gain takes over
STARTUP_TLATE = 155e-6
STARTUP_END = 165.25e-6
STARTUP_RIPPLE = 0.05  # relative, at twice the input frequency
STARTUP_IDD = 150e-6


def startup_wave(time, gain, rise=False, tramp=SUPPLY_RAMP, late=None):
    ramp = np.minimum(time / tramp, 1.0)
    fall = np.clip((STARTUP_SETTLE - time) / (STARTUP_SETTLE - tramp), 0.0, 1.0)
    gain = np.where(time < STARTUP_STEP, gain, gain if late is None else late)
    level = gain * STARTUP_VRMS * (1 + STARTUP_RIPPLE * np.sin(4 * np.pi * STARTUP_FREQ * time))

    # The output rises towards the rail with the supply and falls back linearly, gone by STARTUP_SETTLE.
    # With rise it climbs linearly from zero at the end of the ramp instead, and comes into the band from below.
    if rise:
        return ramp * (1 - fall) * level
    return ramp * (STARTUP_KICK * fall + level)


def startup(path, gain, tmeas=STARTUP_TMEAS, end=STARTUP_END, rise=False, tramp=SUPPLY_RAMP, late=None,
            tread=STARTUP_TREAD, tlate=STARTUP_TLATE):
    period = 1 / STARTUP_FREQ
    peaks = np.arange(0.125, end / period, 0.25) * period
    time = make_cases.uneven_grid(end, period / 80, peaks)
    idd = np.where(time < STARTUP_SETTLE, 600e-6 * np.minimum(time / tramp, 1.0), STARTUP_IDD)

    constant = np.ones_like(time)
    make_cases.write(path, [
        ("time", time),
        ("out", startup_wave(time, gain, rise, tramp, late)),
        ("idd", idd),
        ("vrms", STARTUP_VRMS * constant),
        ("freq", STARTUP_FREQ * constant),
        ("tmeas", tmeas * constant),
        ("tread", tread * constant),
        ("tlate", tlate * constant),
        ("tramp", tramp * constant),
    ])


def startup_expected(gain, rise=False, tramp=SUPPLY_RAMP, end=STARTUP_END, late=None):
    """powerup_us of the closed-form wave, found on a 20 ps grid from the end of the ramp."""
    band = 10 ** (1 / 20)
    time = np.arange(tramp, end, 20e-12)
    wave = startup_wave(time, gain, rise, tramp, late)
    outside = np.flatnonzero((wave < STARTUP_VRMS / band) | (wave > STARTUP_VRMS * band))
    return 0.0 if outside.size == 0 else 1e6 * (time[outside[-1]] - tramp)
