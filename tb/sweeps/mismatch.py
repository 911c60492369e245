import csv
import math
import re
import sys
from pathlib import Path

# run folder: bench, figures with the limits that each is held to, and the folder of the run without
# mismatch where it is another
RUNS = {
    "startup": ("startup", {"error_db": (-1.0, 1.0), "settled_db": (-1.0, 1.0), "powerup_us": (None, None)}, None),
    "startup_2u": ("startup", {"error_db": (-1.0, 1.0), "settled_db": (-1.0, 1.0), "powerup_us": (None, None)}, None),
    "crest": ("crest", {"error_db": (-1.0, 1.0), "drv_min_v": (None, None), "drv_max_v": (None, None)}, None),
    "crest_high": ("crest_high", {"shift_db": (-0.5, 0.5), "drv_room_v": (0.2, None), "settled_db": (None, None)},
                   "crest_high_nominal"),
}
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 30
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FOLDER = re.compile(r"^(tt|ss_cold|ff_hot)((?:_[a-z]+_[0-9.a-z]+)*?)(?:_sample_([0-9]+))?$")


class RecordError(Exception):
    pass


def read_figures(path):
    """Figures that a post script printed, or None where it printed only its reason for none."""
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty")
    if not any(LINE.match(line) for line in lines):
        return None
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = LINE.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: not a figure line: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match[2]!r} is not finite")
        figures[match[1]] = value
    return figures


def collect(root, run):
    bench, wanted, nominal = RUNS[run]
    found = {}
    for source, samples in ((run, True), (nominal, False)) if nominal else ((run, None),):
        base = Path(root) / source / "spec" / bench
        if not base.is_dir():
            raise RecordError(f"{base}: no runs")
        for folder in sorted(base.iterdir()):
            match = FOLDER.match(folder.name)
            if not folder.is_dir() or not match:
                continue
            corner, sample = match[1], int(match[3]) if match[3] else 0
            if samples is not None and samples != (sample > 0):
                raise RecordError(f"{folder}: a {'nominal run' if sample == 0 else 'sample'} in {source}")
            figures = read_figures(folder / "post.log")
            if figures is not None and set(wanted) - set(figures):
                raise RecordError(f"{folder}/post.log: no {sorted(set(wanted) - set(figures))[0]}")
            found[(corner, sample)] = figures
    return found


def summary(found, run):
    """One line for each corner and figure: nominal, least, greatest, mean, sigma, misses, no value."""
    _, wanted, _ = RUNS[run]
    corners = sorted({corner for corner, _ in found}, key=CORNERS.index)
    if not corners:
        raise RecordError(f"{run}: no corner")
    lines = []
    for corner in corners:
        samples = [found.get((corner, k)) for k in range(1, SAMPLES + 1)]
        if (corner, 0) not in found:
            raise RecordError(f"{run}: {corner} has no run without mismatch")
        missing = [k for k in range(1, SAMPLES + 1) if (corner, k) not in found]
        if missing:
            raise RecordError(f"{run}: {corner} lacks sample {missing[0]}")
        nominal = found[(corner, 0)]
        for figure, (low, high) in wanted.items():
            values = [s[figure] for s in samples if s is not None]
            if not values:
                raise RecordError(f"{run}: {corner} gives no {figure} in any sample")
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
            misses = sum((low is not None and v < low) or (high is not None and v > high) for v in values)
            lines.append({
                "run": run, "corner": corner, "figure": figure,
                "nominal": "" if nominal is None else nominal[figure],
                "least": min(values), "greatest": max(values), "mean": mean, "sigma": sigma,
                "misses": misses, "no_value": SAMPLES - len(values),
            })
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: mismatch.py RUN_FOLDER", file=sys.stderr)
        return 2
    root = Path(argv[1])
    try:
        lines = [line for run in RUNS for line in summary(collect(root, run), run)]
    except (RecordError, OSError) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1

    names = ["run", "corner", "figure", "nominal", "least", "greatest", "mean", "sigma", "misses", "no_value"]
    with open(root / "mismatch.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=names)
        writer.writeheader()
        writer.writerows(lines)

    print("| Run | Corner | Figure | Without mismatch | Least | Greatest | Mean | Sigma | Outside the row | No value |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for line in lines:
        nominal = "" if line["nominal"] == "" else f"{line['nominal']:.3f}"
        print(f"| {line['run']} | {line['corner']} | {line['figure']} | {nominal} | {line['least']:.3f} | "
              f"{line['greatest']:.3f} | {line['mean']:.3f} | {line['sigma']:.3f} | {line['misses']} | "
              f"{line['no_value']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
