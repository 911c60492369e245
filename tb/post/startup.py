import convert
import waves

BAND = 10 ** (1 / 20)  # 1 dB either side of the input rms


def powerup_us(table, time, tramp):
    out = table.real("out")
    vrms = table.constant("vrms")
    period = 1.0 / table.constant("freq")
    end = float(time[-1])

    last = waves.last_outside(time, out, tramp, end, vrms / BAND, vrms * BAND)
    if last is None:
        return 0.0
    if last > end - period:
        raise waves.DataError(f"{table.path}: output still outside 1 dB of {vrms:g} V "
                              f"at {last:g} s, in the last period before {end:g} s")
    return 1e6 * (last - tramp)


def measure(folder):
    table = waves.read(folder / "startup.dat")
    time = table.real("time")
    tmeas = table.constant("tmeas", positive=False)
    tramp = table.constant("tramp")

    # Refuse a tmeas before the first point here. convert.figures would move it up to the first
    # point and average over the supply ramp.
    waves.check_scale(time)
    if not time[0] <= tmeas < time[-1]:
        raise waves.DataError(f"{table.path}: tmeas = {tmeas:g} s lies outside the run "
                              f"({time[0]:g} s to {time[-1]:g} s)")
    if not tramp < time[-1]:
        raise waves.DataError(f"{table.path}: tramp = {tramp:g} s lies outside the run "
                              f"({time[0]:g} s to {time[-1]:g} s)")

    return [
        ("error_db", convert.figures(table)["error_db"]),
        ("powerup_us", powerup_us(table, time, tramp)),
    ]


if __name__ == "__main__":
    waves.run(measure)
