import math
import os
import sys
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


# READING WRDATA FILES

class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.columns = {}
        for index, name in enumerate(names):
            self.columns.setdefault(name, []).append(data[:, index])
        for name, parts in self.columns.items():
            if len(parts) > 2:
                raise DataError(f"{self.path}: column {name} appears {len(parts)} times")

    def __contains__(self, name):
        return name in self.columns

    def _parts(self, name):
        if name not in self.columns:
            raise DataError(f"{self.path}: no column {name}")
        return self.columns[name]

    def real(self, name):
        parts = self._parts(name)
        if len(parts) != 1:
            # Without wr_singlescale the scale is repeated before every vector.
            raise DataError(f"{self.path}: column {name} appears twice, expected a real vector")
        return parts[0]

    def complex(self, name):
        parts = self._parts(name)
        if len(parts) != 2:
            raise DataError(f"{self.path}: column {name} is real, expected real and imaginary parts")
        return parts[0] + 1j * parts[1]

    def constant(self, name, positive=True):
        values = self.real(name)
        value = float(values[0])
        if not np.allclose(values, value, rtol=1e-6, atol=0.0):
            raise DataError(f"{self.path}: column {name} is not constant")
        if positive and not value > 0:
            raise DataError(f"{self.path}: {name} = {value:g} is not positive")
        return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file not found")

    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = lines[0][1]

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: value is not finite")
        rows.append(row)

    return Table(path, names, np.array(rows, dtype=float))


# WINDOWS

def check_scale(scale, label="time"):
    if len(scale) < 2:
        raise DataError(f"only {len(scale)} {label} points")
    if np.any(np.diff(scale) < 0):
        raise DataError(f"{label} is not monotonic")


def whole_periods(time, start, period, minimum):
    check_scale(time)
    stop = float(time[-1])
    start = max(float(start), float(time[0]))

    # Allow a part per million so a window that is meant to hold N periods is not cut to N - 1.
    count = math.floor((stop - start) / period + 1e-6)
    if count < minimum:
        raise DataError(f"{max(count, 0)} whole periods of {period:g} s fit between "
                        f"{start:g} s and {stop:g} s, {minimum} needed")
    return max(stop - count * period, float(time[0])), stop


def segment(time, values, start, stop):
    check_scale(time)
    if not time[0] <= start < stop <= time[-1]:
        raise DataError(f"window {start:g} s to {stop:g} s lies outside the data "
                        f"({time[0]:g} s to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def mean(time, values, start, stop):
    t, v = segment(time, values, start, stop)
    area = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return float(area / (stop - start))


def extremes(time, values, start, stop):
    _, v = segment(time, values, start, stop)
    return float(v.min()), float(v.max())


def last_outside(time, values, start, stop, low, high):
    t, v = segment(time, values, start, stop)
    outside = (v < low) | (v > high)
    if not outside.any():
        return None
    last = np.flatnonzero(outside)[-1]
    if last == len(t) - 1:
        return float(stop)

    # The waveform is taken as linear between points, so it leaves the band for good where that line crosses the edge.
    edge = low if v[last] < low else high
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def settle_us(path, time, values, start, end, target, period):
    """Time from start after which the wave stays within 1 dB of target, in us."""
    band = 10 ** (1 / 20)
    last = last_outside(time, values, start, end, target / band, target * band)
    if last is None:
        return 0.0
    if last > end - period:
        raise DataError(f"{path}: output still outside 1 dB of {target:g} V "
                        f"at {last:g} s, in the last period before {end:g} s")
    return 1e6 * (last - start)


# FREQUENCY RESPONSE

def log_interp(freq, magnitude, at):
    check_scale(freq, "frequency")
    if not freq[0] <= at <= freq[-1]:
        raise DataError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} Hz to {freq[-1]:g} Hz)")
    if freq[0] <= 0 or np.any(magnitude <= 0):
        raise DataError("zero frequency or magnitude in a logarithmic interpolation")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(magnitude))))


def phase_margin(freq, gain):
    check_scale(freq, "frequency")
    if freq[0] <= 0:
        raise DataError("sweep starts at zero frequency")
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise DataError(f"|T| = {magnitude[0]:.4g} is below 1 already at {freq[0]:g} Hz")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise DataError(f"|T| never falls below 1 up to {freq[-1]:g} Hz")
    k = below[0]
    if magnitude[k] <= 0:
        raise DataError(f"|T| is zero at {freq[k]:g} Hz")

    # Anchor the unwrap at the lowest frequency. A phase far from 0 there means positive feedback
    # or a sweep that starts above the poles, and either way the branch of the phase is unknown.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise DataError(f"loop phase is {phase[0]:.1f} deg at {freq[0]:g} Hz, expected near 0")

    level = np.log(magnitude[k - 1:k + 1])
    fraction = level[0] / (level[0] - level[1])
    logf = np.log(freq[k - 1:k + 1])
    crossover = math.exp(logf[0] + fraction * (logf[1] - logf[0]))
    angle = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + float(angle), crossover


# SCRIPT FRAME

def folder(argv):
    if len(argv) > 2:
        raise DataError("usage: NAME.py [DATA_FOLDER]")
    if len(argv) == 2:
        return Path(argv[1])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise DataError("no data folder: set SIGNOFF_DIR or give the folder as the argument")


def run(measure, argv=None):
    argv = sys.argv if argv is None else argv
    script = Path(argv[0]).name
    try:
        figures = list(measure(folder(argv)))
        for name, value in figures:
            if not math.isfinite(value):
                raise DataError(f"{name} is not finite")
    except (DataError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)

    # Print only once every figure is known, so a failure never leaves a partial report.
    for name, value in figures:
        print(f"{name} = {value:.7g}")
