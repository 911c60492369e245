import math

import waves


def figures(table):
    time = table.real("time")
    out = table.real("out")
    idd = table.real("idd")
    vrms = table.constant("vrms")
    freq = table.constant("freq")
    tmeas = table.constant("tmeas", positive=False)

    start, stop = waves.whole_periods(time, tmeas, 1.0 / freq, minimum=2)
    level = waves.mean(time, out, start, stop)
    if level <= 0:
        raise waves.DataError(f"{table.path}: mean output {level:g} V is not positive")
    low, high = waves.extremes(time, out, start, stop)

    gain = level / vrms
    return {
        "gain": gain,
        "error_db": 20.0 * math.log10(gain),
        "ripple_pct": 100.0 * (high - low) / level,
        "idd_ua": 1e6 * waves.mean(time, idd, start, stop),
    }


def measure(folder):
    return figures(waves.read(folder / "convert.dat")).items()


if __name__ == "__main__":
    waves.run(measure)
