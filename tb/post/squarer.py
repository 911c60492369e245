import numpy as np

import waves

LEVELS = ["lo", "mid", "hi"]  # 30, 100 and 300 mV rms, one sq_tran_LEVEL.dat each
LEAK_RUN = "sq_tran_500k"  # 100 mV bias at 500 kHz
MIN_PERIODS = 10
SETTLED_PCT = 0.25  # largest change of the law between the two halves of the window, in % points


def worst(values, what):
    """The value of largest magnitude, with its sign; a tie of opposite signs leaves it undecided."""
    values = np.asarray(values, dtype=float)
    largest = np.max(np.abs(values))
    tied = values[np.abs(values) >= largest * (1 - 1e-12)]
    if np.any(tied > 0) and np.any(tied < 0):
        raise waves.DataError(f"worst {what} is undecided: {largest:g} and {-largest:g} tie")
    return float(tied[0])


def dc_term_pct(table):
    ib = table.real("ib")
    total = table.real("isum")
    if len(ib) < 3:
        raise waves.DataError(f"{table.path}: {len(ib)} sweep points, 3 needed")
    if np.any(ib <= 0):
        raise waves.DataError(f"{table.path}: ib is not positive over the sweep")
    if len(np.unique(ib)) != len(ib):
        raise waves.DataError(f"{table.path}: ib repeats in the sweep")

    # With no input the pair rests at the reference bias, so Isum should be 2 ib exactly.
    try:
        return worst(100.0 * (total / (2 * ib) - 1), "DC term")
    except waves.DataError as error:
        raise waves.DataError(f"{table.path}: {error}") from None


def law_pct(time, current, total, ib, start, stop):
    ideal = waves.mean(time, current ** 2, start, stop) / (8 * ib)
    if ideal <= 0:
        raise waves.DataError(f"no input current between {start:g} s and {stop:g} s")
    return 100.0 * (waves.mean(time, total - 2 * ib, start, stop) / ideal - 1)


def law_1mhz_pct(table):
    time = table.real("time")
    current = table.real("i")
    total = table.real("isum")
    ib = table.constant("ib")
    period = 1.0 / table.constant("freq")
    tmeas = table.constant("tmeas", positive=False)

    try:
        start, stop = waves.whole_periods(time, tmeas, period, minimum=MIN_PERIODS)
        law = law_pct(time, current, total, ib, start, stop)

        # A window still drifting with the gate restore gives a figure that depends on where it starts.
        half = round((stop - start) / period) // 2 * period
        first = law_pct(time, current, total, ib, start, start + half)
        last = law_pct(time, current, total, ib, stop - half, stop)
    except waves.DataError as error:
        raise waves.DataError(f"{table.path}: {error}") from None
    if abs(last - first) > SETTLED_PCT:
        raise waves.DataError(f"{table.path}: law moves from {first:.3f} % to {last:.3f} % "
                              f"across the window, not settled")
    return law


def fundamental(time, values, freq, start, stop):
    """Complex amplitude of the component at freq over the window."""
    phasor = np.exp(-2j * np.pi * freq * time)
    return 2 * (waves.mean(time, values * phasor.real, start, stop)
                + 1j * waves.mean(time, values * phasor.imag, start, stop))


def sum_leak_pct(table):
    """The fundamental that reaches SUM, against the i/2 that each replica carries."""
    time = table.real("time")
    current = table.real("i")
    total = table.real("isum")
    freq = table.constant("freq")
    tmeas = table.constant("tmeas", positive=False)
    try:
        start, stop = waves.whole_periods(time, tmeas, 1.0 / freq, minimum=MIN_PERIODS)
        replica = abs(fundamental(time, current / 2, freq, start, stop))
        leak = abs(fundamental(time, total, freq, start, stop))
    except waves.DataError as error:
        raise waves.DataError(f"{table.path}: {error}") from None
    if replica <= 0:
        raise waves.DataError(f"{table.path}: no input current at {freq:g} Hz")
    return 100.0 * leak / replica


def measure(folder):
    dc = dc_term_pct(waves.read(folder / "sq_dc.dat"))
    laws = [law_1mhz_pct(waves.read(folder / f"sq_tran_{level}.dat")) for level in LEVELS]
    return ([("dc_term_pct", dc)]
            + [("law_1mhz_pct", law) for law in laws]
            + [("law_1mhz_worst_pct", worst(laws, "law at 1 MHz"))]
            + [("sum_leak_500k_pct", sum_leak_pct(waves.read(folder / f"{LEAK_RUN}.dat")))])


if __name__ == "__main__":
    waves.run(measure)
