import convert
import waves

# file stem and the input's DC off VCM that it must hold, V
RUNS = [("offset_0", 0.0), ("offset_m10", -0.01), ("offset_p10", 0.01)]
FAR_RUNS = [("offset_m20", -0.02), ("offset_p20", 0.02)]


def error(folder, stem, offset):
    table = waves.read(folder / f"{stem}.dat")
    held = table.constant("offset", positive=False)
    if abs(held - offset) > 1e-6:
        raise waves.DataError(f"{table.path}: offset is {held:g} V, expected {offset:g} V")
    return convert.figures(table)["error_db"]


def far_runs(folder):
    table = waves.read(folder / "offset_0.dat")
    far = table.constant("far", positive=False)
    if far not in (0.0, 1.0):
        raise waves.DataError(f"{table.path}: far is {far:g}, expected 0 or 1")
    return far == 1.0


def measure(folder):
    runs = RUNS + (FAR_RUNS if far_runs(folder) else [])
    errors = [error(folder, stem, offset) for stem, offset in runs]
    centred = errors[0]
    figures = [
        ("error_db", centred),
        ("shift_db", errors[1] - centred),
        ("shift_db", errors[2] - centred),
    ]
    figures += [("shift20_db", value - centred) for value in errors[3:]]
    return figures


if __name__ == "__main__":
    waves.run(measure)
