import convert
import waves


def measure(folder):
    table = waves.read(folder / "startup.dat")
    time = table.real("time")
    tmeas = table.constant("tmeas", positive=False)

    # Refuse a tmeas before the first point here. convert.figures would move it up to the first
    # point and average over the supply ramp.
    waves.check_scale(time)
    if not time[0] <= tmeas < time[-1]:
        raise waves.DataError(f"{table.path}: tmeas = {tmeas:g} s lies outside the run "
                              f"({time[0]:g} s to {time[-1]:g} s)")

    return [("error_db", convert.figures(table)["error_db"])]


if __name__ == "__main__":
    waves.run(measure)
