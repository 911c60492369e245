import numpy as np

import waves


def dc_figures(table):
    current = table.real("i")
    total = table.real("isum")
    ib = table.constant("ib")

    order = np.argsort(current, kind="stable")
    current, total = current[order], total[order]
    if np.any(np.diff(current) <= 0):
        raise waves.DataError(f"{table.path}: input current repeats in the sweep")
    if not current[0] <= 0 <= current[-1]:
        raise waves.DataError(f"{table.path}: sweep does not pass through zero input current")

    used = np.abs(current) <= 2 * ib * (1 + 1e-9)
    if np.count_nonzero(used) < 3:
        raise waves.DataError(f"{table.path}: fewer than 3 sweep points with |i| <= 2 ib")
    ideal = np.mean(current[used] ** 2 / (8 * ib))
    if ideal <= 0:
        raise waves.DataError(f"{table.path}: no nonzero input current within |i| <= 2 ib")

    law = np.mean(total[used] - 2 * ib) / ideal
    quiescent = np.interp(0.0, current, total)
    return [
        ("law_dc_pct", 100.0 * (law - 1)),
        ("dc_term_pct", 100.0 * (quiescent / (2 * ib) - 1)),
    ]


def tran_figures(table):
    time = table.real("time")
    current = table.real("i")
    total = table.real("isum")
    ib = table.constant("ib")
    freq = table.constant("freq")
    tmeas = table.constant("tmeas", positive=False)

    start, stop = waves.whole_periods(time, tmeas, 1.0 / freq, minimum=2)
    ideal = waves.mean(time, current ** 2, start, stop) / (8 * ib)
    if ideal <= 0:
        raise waves.DataError(f"{table.path}: no input current in the window")
    law = waves.mean(time, total - 2 * ib, start, stop) / ideal
    return [("law_1mhz_pct", 100.0 * (law - 1))]


def measure(folder):
    dc = dc_figures(waves.read(folder / "sq_dc.dat"))
    tran = tran_figures(waves.read(folder / "sq_tran.dat"))
    return dc + tran


if __name__ == "__main__":
    waves.run(measure)
