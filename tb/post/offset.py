import convert
import waves

# file stem and the input's DC off VCM that it must hold, V
RUNS = [("offset_0", 0.0), ("offset_m10", -0.01), ("offset_p10", 0.01),
        ("offset_m20", -0.02), ("offset_p20", 0.02)]


def error(folder, stem, offset):
    table = waves.read(folder / f"{stem}.dat")
    held = table.constant("offset", positive=False)
    if abs(held - offset) > 1e-6:
        raise waves.DataError(f"{table.path}: offset is {held:g} V, expected {offset:g} V")
    return convert.figures(table)["error_db"]


def measure(folder):
    errors = [error(folder, stem, offset) for stem, offset in RUNS]
    centred = errors[0]
    return [
        ("error_db", centred),
        ("shift_db", errors[1] - centred),
        ("shift_db", errors[2] - centred),
        ("shift20_db", errors[3] - centred),
        ("shift20_db", errors[4] - centred),
    ]


if __name__ == "__main__":
    waves.run(measure)
