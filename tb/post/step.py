import math

import waves

SETTLE_PERIODS = 5


def settled(table, time, out, step, end, period):
    span = SETTLE_PERIODS * period
    if end - span < step:
        raise waves.DataError(f"{table.path}: fewer than {SETTLE_PERIODS} periods between "
                              f"the step at {step:g} s and {end:g} s")
    final = waves.mean(time, out, end - span, end)
    if final <= 0:
        raise waves.DataError(f"{table.path}: settled output {final:g} V is not positive")
    return final


def settle_us(table, time, out, step, end, period):
    final = settled(table, time, out, step, end, period)
    return waves.settle_us(table.path, time, out, step, end, final, period)


def overshoot(table, time, out, tup, tdown, period):
    final = settled(table, time, out, tup, tdown, period)
    _, high = waves.extremes(time, out, tup, tdown)
    return high / final


def undershoot_db(table, time, out, tdown, end, period):
    final = settled(table, time, out, tdown, end, period)
    low, _ = waves.extremes(time, out, tdown, end)
    if low <= 0:
        raise waves.DataError(f"{table.path}: lowest output {low:g} V after the step at "
                              f"{tdown:g} s is not positive")
    return 20.0 * math.log10(low / final)


def measure(folder):
    table = waves.read(folder / "step.dat")
    time = table.real("time")
    out = table.real("out")
    tup = table.constant("tup", positive=False)
    tdown = table.constant("tdown", positive=False)
    period = 1.0 / table.constant("freq")

    waves.check_scale(time)
    end = float(time[-1])
    if not time[0] <= tup < tdown < end:
        raise waves.DataError(f"{table.path}: steps at {tup:g} s and {tdown:g} s do not fall "
                              f"inside the run ({time[0]:g} s to {end:g} s)")

    return [
        ("settle_up_us", settle_us(table, time, out, tup, tdown, period)),
        ("settle_down_us", settle_us(table, time, out, tdown, end, period)),
        ("overshoot", overshoot(table, time, out, tup, tdown, period)),
        ("undershoot_db", undershoot_db(table, time, out, tdown, end, period)),
    ]


if __name__ == "__main__":
    waves.run(measure)
