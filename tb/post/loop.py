import numpy as np

import waves


def measure(folder):
    paths = sorted(folder.glob("loop_*.dat"))
    if not paths:
        raise waves.DataError(f"{folder}: no loop_*.dat files")

    figures = []
    for path in paths:
        table = waves.read(path)
        freq = table.real("frequency")
        injected = table.complex("inj")
        if np.any(injected == 0):
            raise waves.DataError(f"{path}: injected signal is zero")
        gain = -table.complex("ret") / injected

        try:
            margin, crossover = waves.phase_margin(freq, gain)
            at_1mhz = waves.log_interp(freq, np.abs(gain), 1e6)
        except waves.DataError as error:
            raise waves.DataError(f"{path}: {error}") from None

        figures += [
            ("pm_deg", margin),
            ("t1mhz", at_1mhz),
            ("fc_mhz", crossover / 1e6),
        ]
    return figures


if __name__ == "__main__":
    waves.run(measure)
