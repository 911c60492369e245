import csv
import importlib.util
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "tb" / "post"), str(ROOT / "tb" / "model")]

import convert  # noqa: E402
import fit  # noqa: E402
import waves  # noqa: E402
from waves import DataError  # noqa: E402

# The crest bench's stimulus generator shares its module name with the crest post script.
_spec = importlib.util.spec_from_file_location("stimulus", ROOT / "tb" / "stimulus" / "crest.py")
stimulus = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stimulus)
import crest  # noqa: E402
import crest_high  # noqa: E402
import offset as post_offset  # noqa: E402
import step as post_step  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS = [0.003, 0.005, 0.01, 0.02, 0.03, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0]
FREQUENCIES = [1e5, 2e5, 3e5, 5e5, 1e6, 2e6, 3e6, 5e6, 1e7, 2e7]
BAND_LEVELS = [0.03, 0.1, 0.3]
CRESTS = [1.0, 1.5, 2.0, 2.5, 2.8, 3.0, 3.5, 4.0, 4.5, 5.0]
CREST_LEVELS = [0.1, 0.3]
TEMPERATURES = [-40, 0, 27, 85]

WAVE_PERIOD = 10e-6
WAVE_STEP = 10e-9
TONES = np.arange(5, 21) / WAVE_PERIOD  # 0.5 to 2 MHz, as the crest bench's multitone
SETTLED_DB = 0.05  # largest change of the mean between the last two windows
OVERLOAD = 1.0  # V rms, the upper level of the overload step
# the offset bench's figures in the order that it gives them, and the names they are written under
OFFSET_FIGURES = ["error_db", "shift_db", "shift_db", "shift50_db", "shift50_db"]
OFFSET_NAMES = ["error_db", "shift_m10_db", "shift_p10_db", "shift_m50_db", "shift_p50_db"]


# FITTED MODELS

def fitted(folders):
    """Each fit run's folder, by its name under spec/model (tt, tt_temp_-40, ...)."""
    runs = {}
    for folder in folders:
        cards = sorted(Path(folder).glob("spec/model/*/dulrms_fit.spice"))
        if not cards:
            raise DataError(f"{folder}: no fitted model; run the model bench first")
        for card in cards:
            if card.parent.name in runs:
                raise DataError(f"two fits named {card.parent.name}")
            runs[card.parent.name] = card.parent.resolve()
    return runs


def model_deck(run, template, params, extra=()):
    """A bench with the fitted model in place of the transistors, at its fit's corner."""
    lines = fit.body(template)
    corner = [line for line in fit.header_lines(run / "header.spice")
              if not line.lower().startswith(".option")]
    head = [f"* {Path(template).stem} on the model fitted in {run.name}",
            ".control", f"pre_osdi {run / 'dulrms.osdi'}", ".endc",
            f".include {run / 'dulrms_fit.spice'}"]
    return "\n".join(head + list(extra) + lines + corner + param_lines(params) + [".end", ""])


def param_lines(params):
    return [f".param {name}={value:.6g}" for name, value in params.items()]


def simulate(folder, deck, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DataError(f"{folder / name}.sp: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*Error", line) or "simulation(s) aborted" in line:
            raise DataError(f"{folder / name}.sp: {line.strip()}")


# SINES

def run_length(vrms, freq):
    """Run length, start of the measured window and time step.

    The loop settles slower at low levels. Two windows of whole periods follow the settling
    time, and the first of them shows whether the second still moves.
    """
    window = max(20e-6, 10 / freq)
    settle = min(2e-3, max(150e-6, 150e-6 * math.sqrt(0.1 / vrms)))
    return settle + 2 * window, settle + window, min(5e-9, 1 / (100 * freq))


def sine(run, folder, vrms, freq):
    tstop, tmeas, tstep = run_length(vrms, freq)
    params = {"vrms": vrms, "freq": freq, "tstop": tstop, "tmeas": tmeas, "tstep": tstep}
    simulate(folder, model_deck(run, ROOT / "tb/sweeps/model_convert.sp", params), "convert")
    table = waves.read(folder / "convert.dat")
    figures = convert.figures(table)

    # The same figure one window earlier tells whether the loop had settled.
    time, out = table.real("time"), table.real("out")
    stop = float(time[-1])
    window = stop - tmeas
    earlier = waves.mean(time, out, tmeas - window, tmeas) if tmeas - window > 0 else float("nan")
    drift = 20 * math.log10(waves.mean(time, out, tmeas, stop) / earlier)
    return figures, drift


# WAVES OF KNOWN CREST FACTOR

def pulse_train(target, period=1e-6):
    """Bipolar pulses, one up and one down a period, whose crest factor is 1 / sqrt(duty)."""
    count = round(period / WAVE_STEP)
    values = np.zeros(count)
    width = max(1, round(count / (2 * target ** 2)))
    values[:width] = 1.0
    values[count // 2:count // 2 + width] = -1.0
    return values


def in_phase_multitone():
    time = np.arange(round(WAVE_PERIOD / WAVE_STEP)) * WAVE_STEP
    return np.sum(np.cos(2 * np.pi * np.outer(time, TONES)), axis=1)


def clipped_to(wave, target):
    if stimulus.crest(wave) < target:
        raise DataError(f"the multitone's crest factor {stimulus.crest(wave):.3f} is below {target}")
    low, high = 0.0, float(np.max(np.abs(wave)))
    for _ in range(200):
        limit = 0.5 * (low + high)
        if stimulus.crest(stimulus.clipped(wave, limit)) > target:
            high = limit
        else:
            low = limit
    return stimulus.clipped(wave, 0.5 * (low + high))


def wave_text(values, rms):
    values = rms * values / stimulus.level(values)[1]
    period = len(values) * WAVE_STEP
    points = [f"{k * WAVE_STEP * 1e9:.0f}n {value:.7f}" for k, value in enumerate(values)]
    points.append(f"{period * 1e9:.0f}n {values[0]:.7f}")
    lines = [f".param wave_period={period * 1e6:g}u", ".subckt wave plus minus",
             "VWAVE plus minus pwl("]
    lines += ["+ " + "  ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return "\n".join(lines + ["+ ) r=0", ".ends wave", ""])


def shaped(run, folder):
    deck = model_deck(run, ROOT / "tb/sweeps/model_wave.sp", {}, extra=[".include wave.inc"])
    simulate(folder, deck, "wave")
    table = waves.read(folder / "wave.dat")
    time, out = table.real("time"), table.real("out")
    signal = table.real("src") - table.real("vcm")
    start, stop = waves.whole_periods(time, table.constant("tmeas"), table.constant("period"), 2)
    rms = math.sqrt(crest.square_mean(time, signal, start, stop))
    low, high = waves.extremes(time, signal, start, stop)
    return 20 * math.log10(waves.mean(time, out, start, stop) / rms), max(-low, high) / rms, rms


def crest_point(run, folder, target, vrms):
    folder.mkdir(parents=True, exist_ok=True)
    if target <= 1.0:
        values, kind = pulse_train(1.0), "1 MHz square wave"
    else:
        values, kind = clipped_to(in_phase_multitone(), target), "clipped multitone"
    (folder / "wave.inc").write_text(wave_text(values, vrms))
    error, factor, rms = shaped(run, folder)
    return error, factor, rms, kind


def crest_bench(run, folder, bench, stimulus_name):
    """A crest bench as the transistors get it, with its seeded multitone."""
    include = f".include {ROOT / 'tb' / 'stimulus' / stimulus_name}"
    simulate(folder, model_deck(run, ROOT / "tb" / f"{bench}.sp", {}, extra=[include]), bench)
    if bench == "crest":
        return crest.figures(waves.read(folder / "crest.dat"))
    return dict(crest_high.measure(folder))


# STEP

def step(run, folder, params):
    simulate(folder, model_deck(run, ROOT / "tb/step.sp", params), "step")
    return dict(post_step.measure(folder))


# INPUT DC

def offset_figures(figures):
    """The offset bench's figures, named by the input's DC that gave each."""
    names = [name for name, _ in figures]
    if names != OFFSET_FIGURES:
        raise DataError(f"the offset bench gave {', '.join(names)}, expected {', '.join(OFFSET_FIGURES)}")
    return dict(zip(OFFSET_NAMES, (value for _, value in figures)))


def offset(run, folder):
    simulate(folder, model_deck(run, ROOT / "tb/offset.sp", {}), "offset")
    return offset_figures(post_offset.measure(folder))


# SCRIPT

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv):
    if len(argv) < 3:
        raise DataError("usage: model.py OUT_FOLDER FIT_FOLDER [FIT_FOLDER ...]")
    out = Path(argv[1]).resolve()
    runs = fitted(argv[2:])
    out.mkdir(parents=True, exist_ok=True)
    missing = [name for name in CORNERS if name not in runs]
    if missing:
        raise DataError(f"no fitted model at {', '.join(missing)}")

    jobs = []
    for corner in CORNERS:
        for vrms in LEVELS:
            jobs.append(("level", corner, vrms, 1e6))
        for vrms in BAND_LEVELS:
            for freq in FREQUENCIES:
                jobs.append(("frequency", corner, vrms, freq))
        for vrms in CREST_LEVELS:
            for target in CRESTS:
                jobs.append(("crest", corner, vrms, target))
        jobs.append(("crest_bench", corner, 0.3, 2.8))
        jobs.append(("crest_high", corner, 0.3, 3.2))
        jobs.append(("step", corner, 0.3, 0))
        jobs.append(("overload", corner, OVERLOAD, 0))
        jobs.append(("offset", corner, 0.1, 0))
    # the tt fit stands for 27 C
    temperatures = [name for name in runs if re.fullmatch(r"tt_temp_-?[0-9.]+", name)] + ["tt"]
    for name in temperatures:
        for vrms in BAND_LEVELS:
            jobs.append(("temperature", name, vrms, 1e6))

    def work(job):
        kind, corner, value, other = job
        folder = out / "runs" / kind / f"{corner}_{value:g}_{other:g}"
        if kind in ("level", "frequency", "temperature"):
            figures, drift = sine(runs[corner], folder, value, other)
            return job, (figures["error_db"], figures["ripple_pct"], drift)
        if kind == "crest":
            return job, crest_point(runs[corner], folder, other, value)
        if kind == "crest_bench":
            return job, crest_bench(runs[corner], folder, "crest", "crest_2p8.inc")
        if kind == "crest_high":
            return job, crest_bench(runs[corner], folder, "crest_high", "crest_3p2.inc")
        if kind == "offset":
            return job, offset(runs[corner], folder)
        figures = step(runs[corner], folder, {"high": value})
        if kind == "step":
            shutil.copy(folder / "step.dat", out / f"model_step_{corner}.dat")
        return job, figures

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(work, jobs))

    tables = ("crest_bench", "crest_high", "step", "overload", "offset")
    rows = {kind: [] for kind in ("level", "frequency", "crest", "temperature") + tables}
    names = {}
    for (kind, corner, value, other), result in results:
        if kind == "level":
            rows[kind].append([corner, value, *result])
        elif kind == "frequency":
            rows[kind].append([corner, value, other, *result])
        elif kind == "crest":
            error, factor, rms, shape = result
            rows[kind].append([corner, factor, value, rms, error, shape])
        elif kind in tables:
            names[kind] = sorted(result)
            rows[kind].append([corner] + [result[name] for name in names[kind]])
        else:
            temp = 27.0 if corner == "tt" else float(corner.split("_")[-1])
            rows[kind].append([temp, value, *result])

    write_csv(out / "model_level.csv", ["corner", "vrms", "error_db", "ripple_pct", "drift_db"],
              rows["level"])
    write_csv(out / "model_frequency.csv",
              ["corner", "vrms", "freq", "error_db", "ripple_pct", "drift_db"], rows["frequency"])
    write_csv(out / "model_crest.csv", ["corner", "crest", "vrms", "rms", "error_db", "wave"], rows["crest"])
    for kind in tables:
        write_csv(out / f"model_{kind}.csv", ["corner"] + names[kind], rows[kind])
    write_csv(out / "model_temperature.csv", ["temp", "vrms", "error_db", "ripple_pct", "drift_db"],
              sorted(rows["temperature"]))

    unsettled = [row for row in rows["level"] + rows["frequency"] + rows["temperature"]
                 if not abs(row[-1]) <= SETTLED_DB]
    for row in unsettled:
        print("unsettled:", ", ".join(str(value) for value in row))
    print(f"{len(results)} model runs in {out}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DataError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
