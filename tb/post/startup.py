import math

import waves


def level_db(table, time, start, stop):
    """Mean output over the whole periods that end at stop and begin no earlier than start, in dB."""
    period = 1.0 / table.constant("freq")
    count = math.floor((stop - start) / period + 1e-6)
    if count < 2:
        raise waves.DataError(f"{table.path}: {max(count, 0)} whole periods of {period:g} s fit between "
                              f"{start:g} s and {stop:g} s, 2 needed")
    level = waves.mean(time, table.real("out"), stop - count * period, stop)
    if level <= 0:
        raise waves.DataError(f"{table.path}: mean output {level:g} V is not positive")
    return 20.0 * math.log10(level / table.constant("vrms"))


def powerup_us(table, time, tramp):
    # within 1 dB of the input rms, counted from the end of the supply ramp
    period = 1.0 / table.constant("freq")
    return waves.settle_us(table.path, time, table.real("out"), tramp, float(time[-1]),
                           table.constant("vrms"), period)


def measure(folder):
    table = waves.read(folder / "startup.dat")
    time = table.real("time")
    waves.check_scale(time)
    tramp = table.constant("tramp")
    tmeas = table.constant("tmeas")
    tread = table.constant("tread")
    tlate = table.constant("tlate")

    # The reading 100 us after the ramp lies between tmeas and tread, and the settled one from tlate
    # to the end. Refuse windows out of that order rather than move them.
    end = float(time[-1])
    if not time[0] <= tramp < tmeas < tread <= tlate < end:
        raise waves.DataError(f"{table.path}: tramp, tmeas, tread and tlate = {tramp:g}, {tmeas:g}, "
                              f"{tread:g}, {tlate:g} s are not in order within the run "
                              f"({time[0]:g} s to {end:g} s)")

    return [
        ("error_db", level_db(table, time, tmeas, tread)),
        ("settled_db", level_db(table, time, tlate, end)),
        ("powerup_us", powerup_us(table, time, tramp)),
    ]


if __name__ == "__main__":
    waves.run(measure)
