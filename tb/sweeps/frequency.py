import csv
import math
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS = [0.03, 0.1, 0.3]
FREQUENCIES = [1e5, 3e5, 1e6, 2e6, 5e6]

# row of the configuration that carries each figure, and its unit
FIGURES = {"error_db": ("conversion", "dB"), "ripple_pct": ("ripple", "%")}


class SweepError(Exception):
    pass


def parse_where(where):
    words = where.split()
    if not words:
        raise SweepError("empty point")
    changes = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        changes[name] = value
    if set(changes) != {"vrms", "freq"}:
        raise SweepError(f"point {where!r} does not set exactly vrms and freq")
    try:
        return words[0], float(changes["vrms"]), float(changes["freq"])
    except ValueError:
        raise SweepError(f"point {where!r} holds a value that is not a number") from None


def read_values(path):
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise SweepError(f"{path}: no header row,where,value,unit")

    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) < 4:
            raise SweepError(f"{path}:{number}: {len(line)} fields")
        row, where, value, unit = line[:4]
        for figure, (wanted, wanted_unit) in FIGURES.items():
            if row != wanted:
                continue
            if unit != wanted_unit:
                raise SweepError(f"{path}:{number}: {row} in {unit!r}, expected {wanted_unit!r}")
            try:
                number_value = float(value)
            except ValueError:
                raise SweepError(f"{path}:{number}: {value!r} is not a number") from None
            if not math.isfinite(number_value):
                raise SweepError(f"{path}:{number}: {value!r} is not finite")
            try:
                point = parse_where(where)
            except SweepError as error:
                raise SweepError(f"{path}:{number}: {error}") from None
            found.append((figure, point, number_value, f"{path}:{number}"))
    return found


def collect(folder):
    files = sorted(Path(folder).glob("*/spec/values.csv"))
    if not files:
        raise SweepError(f"{folder}: no */spec/values.csv")

    expected = {(corner, vrms, freq) for corner in CORNERS for vrms in LEVELS for freq in FREQUENCIES}
    table = {}
    seen = {}
    problems = []
    for path in files:
        for figure, point, value, place in read_values(path):
            if point not in expected:
                problems.append(f"{place}: point {point} is not in the sweep")
            elif (figure, point) in seen:
                problems.append(f"{place}: {figure} at {point} repeats {seen[figure, point]}")
            else:
                seen[figure, point] = place
                table.setdefault(point, {})[figure] = value

    for point in sorted(expected, key=order):
        for figure in FIGURES:
            if figure not in table.get(point, {}):
                corner, vrms, freq = point
                problems.append(f"{figure} missing at {corner}, {vrms * 1e3:g} mV, {freq / 1e6:g} MHz")
    if problems:
        raise SweepError(f"{len(problems)} problems:\n  " + "\n  ".join(problems))
    return table


def order(point):
    corner, vrms, freq = point
    return CORNERS.index(corner), vrms, freq


def write(table, path):
    with open(path, "w", newline="") as stream:
        output = csv.writer(stream)
        output.writerow(["corner", "vrms", "freq", "error_db", "ripple_pct"])
        for point in sorted(table, key=order):
            corner, vrms, freq = point
            output.writerow([corner, f"{vrms:g}", f"{freq:.0f}",
                             f"{table[point]['error_db']:.4f}", f"{table[point]['ripple_pct']:.3f}"])


def show(table, figure, form):
    heading = "".join(f"{freq / 1e6:>9g}" for freq in FREQUENCIES)
    lines = [f"{figure:<18}{heading}  MHz"]
    for corner in CORNERS:
        for vrms in LEVELS:
            cells = "".join(format(table[corner, vrms, freq][figure], form).rjust(9) for freq in FREQUENCIES)
            lines.append(f"{corner:<8}{vrms * 1e3:>5g} mV {cells}")
    return "\n".join(lines)


def band(table):
    return [freq for freq in FREQUENCIES
            if all(abs(table[corner, vrms, freq]["error_db"]) <= 1.0 for corner in CORNERS for vrms in LEVELS)]


def main(argv):
    if len(argv) != 2:
        print("usage: frequency.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        table = collect(folder)
    except (SweepError, OSError) as error:
        print(f"frequency.py: {error}", file=sys.stderr)
        return 1

    write(table, folder / "frequency.csv")
    print(show(table, "error_db", "+.2f"))
    print()
    print(show(table, "ripple_pct", ".1f"))
    print()
    held = band(table)
    print("within 1 dB at every corner and level: " + (", ".join(f"{freq / 1e6:g} MHz" for freq in held) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
