import convert
import waves

def powerup_us(table, time, tramp):
    # within 1 dB of the input rms, counted from the end of the supply ramp
    period = 1.0 / table.constant("freq")
    return waves.settle_us(table.path, time, table.real("out"), tramp, float(time[-1]),
                           table.constant("vrms"), period)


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
