import math

import numpy as np

import waves


def square_mean(time, values, start, stop):
    """Mean square of the wave taken as linear between points, which a PWL source is."""
    t, v = waves.segment(time, values, start, stop)
    area = np.sum((v[1:] ** 2 + v[1:] * v[:-1] + v[:-1] ** 2) / 3 * np.diff(t))
    return float(area / (stop - start))


def figures(table):
    time = table.real("time")
    out = table.real("out")
    signal = table.real("src") - table.real("vcm")
    drv = table.real("drv")
    period = table.constant("period")
    tmeas = table.constant("tmeas", positive=False)

    start, stop = waves.whole_periods(time, tmeas, period, minimum=2)
    rms = math.sqrt(square_mean(time, signal, start, stop))
    if not rms > 0:
        raise waves.DataError(f"{table.path}: the input carries no signal")
    level = waves.mean(time, out, start, stop)
    if level <= 0:
        raise waves.DataError(f"{table.path}: mean output {level:g} V is not positive")
    low, high = waves.extremes(time, signal, start, stop)
    drv_min, drv_max = waves.extremes(time, drv, start, stop)

    return {
        "error_db": 20.0 * math.log10(level / rms),
        "crest": max(-low, high) / rms,
        "vrms": rms,
        "drv_min_v": drv_min,
        "drv_max_v": drv_max,
    }


def measure(folder):
    return figures(waves.read(folder / "crest.dat")).items()


if __name__ == "__main__":
    waves.run(measure)
