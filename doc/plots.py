import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "post"))

import waves  # noqa: E402

BUILD = ROOT / "build"
DOC = ROOT / "doc"

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LEVELS = [0.03, 0.1, 0.3]
TRANSISTORS = "transistors, extracted core"
SIZE = (6.4, 4.0)  # inches at 100 dpi

FREQUENCY = BUILD / "freq" / "frequency.csv"
MODEL_LEVEL = BUILD / "sweeps" / "model_level.csv"
MODEL_FREQUENCY = BUILD / "sweeps" / "model_frequency.csv"
MODEL_STEP = BUILD / "sweeps" / "model_step_tt.dat"
MODEL_CREST = BUILD / "sweeps" / "model_crest.csv"
# Each bench's run folders, as `signoff sim signoff/dulrms.toml BENCH ... --out build/datasheet/BENCH`
# leaves them, or copied from spec/BENCH of a CI run's build/signoff/dulrms.
STEP_RUNS = BUILD / "datasheet" / "step" / "spec" / "step"
STARTUP_RUNS = BUILD / "datasheet" / "startup" / "spec" / "startup"
MISMATCH_RUNS = BUILD / "datasheet" / "mismatch" / "spec" / "convert"
CREST_RUNS = BUILD / "datasheet" / "crest" / "spec" / "crest"


class Missing(Exception):
    pass


def name(path):
    return str(Path(path).relative_to(ROOT)) if Path(path).is_relative_to(ROOT) else str(path)


# READING

def need(path, made_by):
    if not Path(path).is_file():
        raise Missing(f"{name(path)} not found ({made_by})")
    return Path(path)


def read_csv(path, columns):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise Missing(f"{name(path)} has no data rows")
    absent = [column for column in columns if column not in rows[0]]
    if absent:
        raise Missing(f"{name(path)} has no column {', '.join(absent)}")

    table = []
    for number, row in enumerate(rows, start=2):
        entry = {"corner": row["corner"]} if "corner" in columns else {}
        for column in columns:
            if column == "corner":
                continue
            try:
                entry[column] = float(row[column])
            except (TypeError, ValueError):
                raise Missing(f"{name(path)}:{number}: {column} = {row[column]!r} is not a number") from None
        table.append(entry)
    return table


def model(path, columns):
    if not Path(path).is_file():
        print(f"plots.py: warning: {name(path)} not found, the model curve is left out")
        return None
    return read_csv(path, columns)


def select(table, **where):
    return [row for row in table
            if all(row[key] == value if isinstance(value, str) else math.isclose(row[key], value, rel_tol=1e-6)
                   for key, value in where.items())]


def column(rows, key, order):
    rows = sorted(rows, key=lambda row: row[order])
    return np.array([row[order] for row in rows]), np.array([row[key] for row in rows])


def post_figure(log, key):
    """One figure that a bench's measurement script printed as 'key = value' into post.log."""
    found = [line.split("=", 1)[1] for line in need(log, "the run's measurement").read_text().splitlines()
             if line.split("=", 1)[0].strip() == key]
    if len(found) != 1:
        raise Missing(f"{name(log)} has {len(found)} lines of {key}")
    try:
        return float(found[0])
    except ValueError:
        raise Missing(f"{name(log)}: {key} = {found[0].strip()!r} is not a number") from None


def frequency_table():
    return read_csv(need(FREQUENCY, "make freq"), ["corner", "vrms", "freq", "error_db", "ripple_pct"])


def wave(folder, file, bench):
    return waves.read(need(folder / file, f"signoff sim signoff/dulrms.toml {bench} "
                                          f"--corner tt,ss_cold,ff_hot --samples 0 -j 3 "
                                          f"--out build/datasheet/{bench}"))


# FIGURES

def figure(panels=1, sharey=False):
    fig, axes = plt.subplots(1, panels, figsize=SIZE, dpi=100, sharey=sharey, squeeze=False)
    return fig, list(axes[0])


def plain_ticks(axis, ticks):
    axis.set_xticks(ticks)
    axis.set_xticklabels([f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def save(fig, file):
    fig.tight_layout()
    fig.savefig(DOC / file, dpi=100)
    plt.close(fig)
    print(f"plots.py: wrote {name(DOC / file)}")


def error_level():
    points = frequency_table()
    sweep = model(MODEL_LEVEL, ["corner", "vrms", "error_db"])

    fig, (axis,) = figure()
    for corner in CORNERS:
        level, error = column(select(points, corner=corner, freq=1e6), "error_db", "vrms")
        if level.size == 0:
            raise Missing(f"{name(FREQUENCY)} has no 1 MHz point at {corner}")
        axis.plot(1e3 * level, error, "o", color=COLOURS[corner], label=f"{corner}, {TRANSISTORS}")
        if sweep:
            level, error = column(select(sweep, corner=corner), "error_db", "vrms")
            axis.plot(1e3 * level, error, "-", color=COLOURS[corner], label=f"{corner}, model")

    axis.axhspan(-1, 1, color="0.92", zorder=0)
    axis.set_xscale("log")
    plain_ticks(axis, [3, 10, 30, 100, 300, 1000])
    axis.set_xlabel("input (mV rms)")
    axis.set_ylabel("conversion error (dB)")
    axis.set_title("Conversion error at 1 MHz")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, "error_level.png")


def against_frequency(points, key, label, title, file, sweep=None, band=None, logy=False, legend="lower center"):
    fig, axes = figure(len(LEVELS), sharey=True)
    for axis, vrms in zip(axes, LEVELS):
        for corner in CORNERS:
            freq, value = column(select(points, corner=corner, vrms=vrms), key, "freq")
            if freq.size == 0:
                raise Missing(f"{name(FREQUENCY)} has no point at {corner}, {1e3 * vrms:g} mV")
            axis.plot(1e-6 * freq, value, "o-" if sweep is None else "o", color=COLOURS[corner],
                      label=f"{corner}, {TRANSISTORS}")
            if sweep:
                freq, value = column(select(sweep, corner=corner, vrms=vrms), key, "freq")
                axis.plot(1e-6 * freq, value, "-", color=COLOURS[corner], label=f"{corner}, model")
        if band:
            axis.axhspan(*band, color="0.92", zorder=0)
        axis.set_xscale("log")
        plain_ticks(axis, [0.1, 1, 5] if sweep is None else [0.1, 1, 5, 20])
        if logy:
            axis.set_yscale("log")
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(f"{1e3 * vrms:g} mV rms", fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel(label)
    axes[1].legend(fontsize=6, loc=legend)
    fig.suptitle(title, fontsize=10)
    save(fig, file)


def error_frequency():
    points = frequency_table()
    sweep = model(MODEL_FREQUENCY, ["corner", "vrms", "freq", "error_db"])
    against_frequency(points, "error_db", "conversion error (dB)", "Conversion error against frequency",
                      "error_frequency.png", sweep, band=(-1, 1))


def ripple_frequency():
    against_frequency(frequency_table(), "ripple_pct", "ripple, peak to peak (%)", "Output ripple against frequency",
                      "ripple_frequency.png", logy=True, legend="lower left")


def step():
    fig, (rise, fall) = figure(2)
    for corner in CORNERS:
        table = wave(STEP_RUNS / corner, "step.dat", "step")
        time, out = table.real("time"), table.real("out")
        tup, tdown = table.constant("tup"), table.constant("tdown")
        for axis, start in [(rise, tup), (fall, tdown)]:
            axis.plot(1e6 * (time - start), 1e3 * out, color=COLOURS[corner], lw=0.8,
                      label=f"{corner}, {TRANSISTORS}")

    if MODEL_STEP.is_file():
        table = waves.read(MODEL_STEP)
        time, out = table.real("time"), table.real("out")
        # The model's deck is taken to step at the same times as the transistor runs.
        for axis, start in [(rise, tup), (fall, tdown)]:
            axis.plot(1e6 * (time - start), 1e3 * out, "k--", lw=0.8, label="tt, model")
    else:
        print(f"plots.py: warning: {name(MODEL_STEP)} not found, the model curve is left out")

    rise.set_xlim(-5, 40)
    rise.set_title("30 to 300 mV rms", fontsize=9)
    rise.set_ylabel("output (mV)")
    fall.set_xlim(-5, 120)
    fall.set_ylim(0, 120)
    fall.set_title("300 to 30 mV rms", fontsize=9)
    for axis in (rise, fall):
        axis.set_xlabel("time after the step (us)")
        axis.grid(True, alpha=0.3)
    fall.legend(fontsize=6)
    fig.suptitle("Step response, 1 MHz sine", fontsize=10)
    save(fig, "step.png")


def powerup():
    fig, (axis,) = figure()
    for corner in CORNERS:
        table = wave(STARTUP_RUNS / corner, "startup.dat", "startup")
        time, out = table.real("time"), table.real("out")
        tramp, vrms = table.constant("tramp"), table.constant("vrms")
        after = time >= tramp
        axis.plot(1e6 * (time[after] - tramp), 1e3 * out[after], color=COLOURS[corner], lw=0.8,
                  label=f"{corner}, {TRANSISTORS}")

    band = 10 ** (1 / 20)
    axis.axhspan(1e3 * vrms / band, 1e3 * vrms * band, color="0.88", zorder=0, label="1 dB of the input rms")
    axis.set_xlabel("time after the supply ramp (us)")
    axis.set_ylabel("output (mV)")
    axis.set_title(f"Power-up with {1e3 * vrms:g} mV rms at the input")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(fig, "powerup.png")


def error_crest():
    sweep = model(MODEL_CREST, ["corner", "crest", "vrms", "error_db"])
    fig, (axis,) = figure()
    styles = ["-", "--", ":", "-."]
    for corner in CORNERS:
        if sweep:
            levels = sorted({row["vrms"] for row in select(sweep, corner=corner)})
            for style, vrms in zip(styles, levels):
                crest, error = column(select(sweep, corner=corner, vrms=vrms), "error_db", "crest")
                axis.plot(crest, error, style, color=COLOURS[corner],
                          label=f"{corner}, {1e3 * vrms:g} mV rms, model")
        log = CREST_RUNS / corner / "post.log"
        axis.plot([post_figure(log, "crest")], [post_figure(log, "error_db")], "o", color=COLOURS[corner],
                  label=f"{corner}, {1e3 * post_figure(log, 'vrms'):g} mV rms, {TRANSISTORS}")

    axis.axhspan(-1, 1, color="0.92", zorder=0)
    axis.set_xlabel("crest factor")
    axis.set_ylabel("conversion error (dB)")
    axis.set_title("Conversion error against crest factor")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    save(fig, "error_crest.png")


def mismatch_gains():
    folders = sorted(MISMATCH_RUNS.glob("tt_vrms_0.1_sample_*"))
    if not folders:
        raise Missing(f"{name(MISMATCH_RUNS)} holds no sample runs (signoff sim signoff/dulrms.toml "
                      f"convert --corner tt --at vrms=0.1 --samples 30 -j 3 --out build/datasheet/mismatch)")
    return np.array([post_figure(folder / "post.log", "gain") for folder in folders])


def gain_histogram():
    gains = mismatch_gains()
    mean = gains.mean()
    spread = gains.std(ddof=1) / mean

    fig, (axis,) = figure()
    axis.hist(gains, bins=10, color="tab:blue", edgecolor="white", label=f"{TRANSISTORS}, tt")
    axis.axvline(mean, color="k", lw=1)
    axis.set_xlabel("gain, output over input rms (V/V)")
    axis.set_ylabel("samples")
    axis.set_title(f"Gain at 100 mV rms, {len(gains)} samples: mean {mean:.4f}, "
                   f"sigma/mean {100 * spread:.2f} %", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, "gain_histogram.png")


FIGURES = {
    "error_level": error_level,
    "error_frequency": error_frequency,
    "step": step,
    "powerup": powerup,
    "ripple_frequency": ripple_frequency,
    "error_crest": error_crest,
    "gain_histogram": gain_histogram,
}


def main(argv):
    chosen = argv[1:] or list(FIGURES)
    unknown = [item for item in chosen if item not in FIGURES]
    if unknown:
        print(f"plots.py: no figure {', '.join(unknown)} (known: {', '.join(FIGURES)})", file=sys.stderr)
        return 2

    failed = []
    for item in chosen:
        try:
            FIGURES[item]()
        except (Missing, waves.DataError, OSError) as error:
            print(f"plots.py: {item}: {error}", file=sys.stderr)
            failed.append(item)
    if failed:
        print(f"plots.py: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
