import math

import crest
import waves

WINDOW_PERIODS = 2  # of the 10 us multitone, in each window


def window(table, time, start):
    """Reading in dB and DRV's extremes over WINDOW_PERIODS periods from start."""
    period = table.constant("period")
    stop = start + WINDOW_PERIODS * period
    if not (time[0] <= start and stop <= time[-1] * (1 + 1e-9)):
        raise waves.DataError(f"{table.path}: window {start:g} s to {stop:g} s lies outside the run "
                              f"({time[0]:g} s to {time[-1]:g} s)")
    stop = min(stop, float(time[-1]))

    signal = table.real("src") - table.real("vcm")
    rms = math.sqrt(crest.square_mean(time, signal, start, stop))
    if not rms > 0:
        raise waves.DataError(f"{table.path}: the input carries no signal from {start:g} s")
    level = waves.mean(time, table.real("out"), start, stop)
    if level <= 0:
        raise waves.DataError(f"{table.path}: mean output {level:g} V from {start:g} s is not positive")

    # Headroom counts against the supply at each point, so that a window on the ramp is fair.
    drv = table.real("drv")
    _, low = waves.segment(time, drv, start, stop)
    _, top = waves.segment(time, table.real("vdd") - drv, start, stop)
    return 20.0 * math.log10(level / rms), float(low.min()), float(top.min())


def measure(folder):
    table = waves.read(folder / "crest_high.dat")
    time = table.real("time")
    waves.check_scale(time)
    tearly = table.constant("tearly")
    tlate = table.constant("tlate")
    if not tearly < tlate:
        raise waves.DataError(f"{table.path}: tearly = {tearly:g} s is not before tlate = {tlate:g} s")

    early_db, early_low, early_top = window(table, time, tearly)
    settled_db, late_low, late_top = window(table, time, tlate)
    return [
        ("early_db", early_db),
        ("settled_db", settled_db),
        ("shift_db", early_db - settled_db),
        ("drv_room_v", min(early_low, early_top, late_low, late_top)),
    ]


if __name__ == "__main__":
    waves.run(measure)
