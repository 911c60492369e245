import convert
import waves

# file stem and the input's DC off VCM that it must hold, V
CENTRED = ("offset_0", 0.0)
NEAR = [("offset_m10", -0.01), ("offset_p10", 0.01)]
FAR = [("offset_m50", -0.05), ("offset_p50", 0.05)]


def error(folder, stem, offset):
    table = waves.read(folder / f"{stem}.dat")
    held = table.constant("offset", positive=False)
    if abs(held - offset) > 1e-6:
        raise waves.DataError(f"{table.path}: offset is {held:g} V, expected {offset:g} V")
    return convert.figures(table)["error_db"]


def measure(folder):
    centred = error(folder, *CENTRED)
    figures = [("error_db", centred)]
    figures += [("shift_db", error(folder, *run) - centred) for run in NEAR]
    figures += [("shift50_db", error(folder, *run) - centred) for run in FAR]
    return figures


if __name__ == "__main__":
    waves.run(measure)
