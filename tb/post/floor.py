import waves

MINIMUM_SPAN = 1e-6  # s


def measure(folder):
    table = waves.read(folder / "floor.dat")
    time = table.real("time")
    out = table.real("out")
    tmeas = table.constant("tmeas", positive=False)

    # Window checks
    waves.check_scale(time)
    end = float(time[-1])
    if not time[0] <= tmeas < end:
        raise waves.DataError(f"{table.path}: tmeas = {tmeas:g} s lies outside the run "
                              f"({time[0]:g} s to {end:g} s)")

    # Allow a part per million so a window of exactly 1 us is not refused.
    if end - tmeas < MINIMUM_SPAN * (1 - 1e-6):
        raise waves.DataError(f"{table.path}: {1e6 * (end - tmeas):.3g} us of data after "
                              f"tmeas = {tmeas:g} s, {1e6 * MINIMUM_SPAN:g} us needed")

    # A negative mean is a real offset reading, so it is reported as it is and not clipped.
    return [("vout_mv", 1e3 * waves.mean(time, out, tmeas, end))]


if __name__ == "__main__":
    waves.run(measure)
