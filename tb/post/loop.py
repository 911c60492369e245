import numpy as np

import waves

OFFSET_LIMIT = 1e-3  # V, X - Y that a valid operating point stays within


def check_operating_point(folder, name):
    path = folder / f"op_{name}.dat"
    offset = waves.read(path).real("offset")
    if not abs(float(offset[0])) <= OFFSET_LIMIT:
        raise waves.DataError(f"{path}: X - Y = {1e3 * float(offset[0]):.3g} mV at the operating point, "
                              f"beyond {1e3 * OFFSET_LIMIT:g} mV, so it is not a valid one")


def measure(folder):
    paths = sorted(folder.glob("loop_*.dat"))
    if not paths:
        raise waves.DataError(f"{folder}: no loop_*.dat files")

    figures = []
    for path in paths:
        check_operating_point(folder, path.stem[len("loop_"):])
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
