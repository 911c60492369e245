import waves

SETTLE_PERIODS = 5
BAND = 10 ** (1 / 20)  # 1 dB either side of the final value


def settle_us(table, time, out, step, end, period):
    span = SETTLE_PERIODS * period
    if end - span < step:
        raise waves.DataError(f"{table.path}: fewer than {SETTLE_PERIODS} periods between "
                              f"the step at {step:g} s and {end:g} s")
    final = waves.mean(time, out, end - span, end)
    if final <= 0:
        raise waves.DataError(f"{table.path}: settled output {final:g} V is not positive")

    last = waves.last_outside(time, out, step, end, final / BAND, final * BAND)
    if last is None:
        return 0.0
    if last > end - period:
        raise waves.DataError(f"{table.path}: output still outside 1 dB of {final:g} V "
                              f"at {last:g} s, in the last period before {end:g} s")
    return 1e6 * (last - step)


def measure(folder):
    table = waves.read(folder / "step.dat")
    time = table.real("time")
    out = table.real("out")
    tup = table.constant("tup", positive=False)
    tdown = table.constant("tdown", positive=False)
    period = 1.0 / table.constant("freq")

    waves.check_scale(time)
    if not time[0] <= tup < tdown < time[-1]:
        raise waves.DataError(f"{table.path}: steps at {tup:g} s and {tdown:g} s do not fall "
                              f"inside the run ({time[0]:g} s to {time[-1]:g} s)")

    return [
        ("settle_up_us", settle_us(table, time, out, tup, tdown, period)),
        ("settle_down_us", settle_us(table, time, out, tdown, float(time[-1]), period)),
    ]


if __name__ == "__main__":
    waves.run(measure)
