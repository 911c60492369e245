import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tb" / "post"))

import convert  # noqa: E402
import waves  # noqa: E402
from waves import DataError  # noqa: E402

RS = 1e3             # the benches' source resistance
LEVELS = [0.03, 0.1, 0.3]
LAW_FREQ = 1e6
CAP_FREQ = 1e5       # well above the diodes' poles, below the stacks' own
STEER = 0.3          # X against Y in the output stage copies that carry the whole tail
LEVEL_SPAN = 2e-3    # X less Y over which DRV's DC gain is read
CLAMP_TAU = 4e-6     # clamp loop crossover near 40 kHz in the loop bench


# ASSEMBLING DECKS

def header_lines(header):
    """The corner's .param, .temp and .option lines, which must come last to win."""
    keep = [line for line in Path(header).read_text().splitlines()
            if re.match(r"\s*\.(param|temp|option)", line, re.IGNORECASE)]
    if not any(line.lstrip().lower().startswith(".temp") for line in keep):
        raise DataError(f"{header}: no .temp line")
    return keep


def body(deck):
    """A bench without its title, its own netlist includes and model libraries."""
    lines = Path(deck).read_text().splitlines()
    return [line for line in lines[1:]
            if not re.match(r"\s*\.(include|lib|end\s*$)", line, re.IGNORECASE)]


def top_level():
    lines = (ROOT / "ip" / "dulrms.spice").read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt dulrms"))
    stop = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[start:stop + 1]


def block_deck(template, env):
    text = Path(template).read_text()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = text.replace(f"${name}", env[name])
    lines = text.rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise DataError(f"{template}: does not close with .end")
    return "\n".join(lines[:-1]) + "\n"


def param_lines(values):
    return [f".param {name}={value:.6g}" for name, value in values.items()]


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=1800)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise DataError(f"{name}.sp: ngspice exited with {result.returncode}, see {name}.log")
    for line in output.splitlines():
        if re.match(r"\s*(Error|.*fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise DataError(f"{name}.sp: {line.strip()}")


# FITS

def at(x, y, where):
    """y at x = where, by linear interpolation, inside the data only."""
    x = np.asarray(x, dtype=float)
    if not x[0] <= where <= x[-1]:
        raise DataError(f"{where:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(where, x, np.asarray(y, dtype=float)))


def ekv(v, scale, threshold, slope, ut):
    x = (np.asarray(v) - threshold) / (2 * slope * ut)
    return scale * np.logaddexp(0, x) ** 2


def fit_ekv(voltage, current, ut, worst=0.25):
    """Specific current, threshold and slope factor of a diode's I(V), fitted in log current.

    The series stacks follow this law only roughly. It sets the averager's and the root
    mirror's time constants and no mean current, so a quarter of a current is allowed.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(current) < 5 or np.any(current <= 0):
        raise DataError("a diode fit needs five or more positive currents")

    def residual(p):
        return np.log(ekv(voltage, math.exp(p[0]), p[1], p[2], ut)) - np.log(current)

    guess = [math.log(np.median(current)), float(np.median(voltage)), 1.3]
    result = optimize.least_squares(residual, guess, bounds=([-40, -1, 0.5], [0, 3, 5]))
    if not result.success or np.max(np.abs(result.fun)) > worst:
        raise DataError(f"diode fit misses by {np.max(np.abs(result.fun)):.3g} in log current")
    return math.exp(result.x[0]), float(result.x[1]), float(result.x[2])


def fit_power(x, y, reference):
    """y = y0 (x / reference)^p through the points, in logs."""
    slope, intercept = np.polyfit(np.log(np.asarray(x) / reference), np.log(np.asarray(y)), 1)
    return math.exp(intercept), float(slope)


def load(freq, conductance, gate, series, resistor):
    omega = 2j * np.pi * np.asarray(freq)
    return conductance + omega * gate + omega * series / (1 + omega * resistor * series)


def fit_load(freq, gain, gm, low=1e5, high=1e7):
    """DRV's load from the OTA's gain gm / Y: a conductance, the gate load, and Cz behind Rz."""
    freq = np.asarray(freq)
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 5:
        raise DataError(f"fewer than 5 points between {low:g} and {high:g} Hz")
    admittance = gm / np.asarray(gain)[inside]

    def residual(x):
        error = (load(freq[inside], *np.exp(x)) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, np.log([2e-5, 4e-12, 1e-12, 5e3]))
    if not result.success or np.max(np.abs(result.fun)) > 0.15:
        raise DataError(f"DRV load fit misses by {np.max(np.abs(result.fun)):.3g}")
    return tuple(float(value) for value in np.exp(result.x))


def fit_level(dx, drv, span=LEVEL_SPAN):
    """DRV's DC gain against X less Y, and its level at X = Y, from a line through |dx| <= span."""
    dx = np.asarray(dx, dtype=float)
    drv = np.asarray(drv, dtype=float)
    inside = np.abs(dx) <= span
    if inside.sum() < 5 or dx.min() > -span or dx.max() < span:
        raise DataError(f"fewer than 5 points of X less Y within {span * 1e3:g} mV either side of zero")
    gain, rest = np.polyfit(dx[inside], drv[inside], 1)
    bent = np.max(np.abs(np.polyval([gain, rest], dx[inside]) - drv[inside]))
    if not gain > 1 or bent > 0.05 * gain * span:
        raise DataError(f"DRV against X less Y is no line near zero (gain {gain:.3g}, off by {bent:.3g} V)")
    return float(gain), float(rest)


def steering(dx, drv, rest, gm, gain, tail):
    """The model's share of the tail steered to the mirror; DRV's own conductance acts as an input offset."""
    return np.tanh(gm * (dx - (np.asarray(drv) - rest) / gain) / tail)


def fit_tail(current, gm, dx=STEER):
    """Tail current whose tanh gives the OTA's short-circuit current with X dx off Y."""
    if not 0 < current < gm * dx:
        raise DataError(f"output stage current {current:g} A does not fit a tail at gm {gm:g} S")
    return optimize.brentq(lambda tail: tail * math.tanh(gm * dx / tail) - current, current, 1e3 * current)


def rolloff(distance, width):
    return np.tanh(np.maximum(distance, 0) / width)


def fit_rolloff(distance, share, worst=0.12):
    """Width, and offset of the zero, of a tanh roll-off against the distance from the rail.

    Only the points where the share lies between 0.05 and 0.95 are fitted.
    """
    distance = np.asarray(distance, dtype=float)
    share = np.asarray(share, dtype=float)
    use = (share > 0.05) & (share < 0.95)
    if use.sum() < 4:
        raise DataError("fewer than 4 points on the output stage's roll-off")

    def residual(q):
        return rolloff(distance[use] - q[0], q[1]) - share[use]

    guess = [float(distance[use].min()), float(np.ptp(distance[use])) / 2 + 1e-3]
    result = optimize.least_squares(residual, guess, bounds=([-1, 1e-3], [2, 2]))
    if not result.success or np.max(np.abs(result.fun)) > worst:
        raise DataError(f"output stage roll-off misses by {np.max(np.abs(result.fun)):.3g}")
    return float(result.x[0]), float(result.x[1])


def fit_stage(vout, balanced, source, sink, vdd, vref, rest, gm, gain):
    """The tail, and the output stage's roll-off near VDD and above the n side's tail node.

    The copies with X off its reference carry the whole tail at DRV's rest level. Each roll-off
    is read where the stage works when DRV reaches it, through the model's own steering: near
    VDD at the peaks of DRV's swing, where the OTA delivers little and the mirror carries some
    half of the tail (X at its reference), and near the tail node while the n side sinks all of it.
    """
    vout = np.asarray(vout, dtype=float)
    balanced = np.asarray(balanced, dtype=float)
    source = np.asarray(source, dtype=float)
    sink = np.asarray(sink, dtype=float)
    if abs(vout[0]) > 0.01 or abs(vout[-1] - vdd) > 0.01 or np.any(np.diff(vout) <= 0):
        raise DataError(f"DRV sweep runs from {vout[0]:g} to {vout[-1]:g} V, not from VSS to VDD")
    held = [at(vout, current, rest) for current in (source, sink)]
    if abs(held[0] - held[1]) > 0.2 * max(held):
        raise DataError(f"mirror and n side carry {held[0]:g} and {held[1]:g} A of one tail")
    tail = fit_tail(float(np.mean(held)), gm)

    high = vout > rest
    share = steering(0.0, vout[high], rest, gm, gain, tail)
    top = (balanced[high] / tail + (1 - share) / 2) / ((1 + share) / 2)
    offset, dhigh = fit_rolloff(vdd - vout[high], top)
    if abs(offset) > 0.02:
        raise DataError(f"the mirror's current vanishes {offset * 1e3:.3g} mV from VDD")

    low = vout < rest
    share = steering(-STEER, vout[low], rest, gm, gain, tail)
    bottom = (1 + sink[low] / tail) / (1 - share)
    floor, wlow = fit_rolloff(vout[low], bottom)
    return tail, dhigh, vref - floor, wlow


def rest_share(freq, share, tau):
    return np.abs(share + (1 - share) / (1 + 2j * np.pi * np.asarray(freq) * tau))


def fit_rest(freq, ratio, low=8e4, high=5e6):
    """The rest gates' swing against the signal gates': a share that passes at once and a low-pass.

    Below some 80 kHz DRVL's load changes with the tees and one pole no longer fits.
    """
    freq = np.asarray(freq)
    inside = (freq >= low) & (freq <= high)
    magnitude = np.abs(np.asarray(ratio))[inside]

    def residual(p):
        return rest_share(freq[inside], p[0], math.exp(p[1])) ** 2 - magnitude ** 2

    result = optimize.least_squares(residual, [0.05, math.log(3e-6)],
                                    bounds=([0, math.log(1e-8)], [0.9, math.log(1e-3)]))
    if not result.success or np.max(np.abs(result.fun)) > 0.03:
        raise DataError(f"rest gate fit misses by {np.max(np.abs(result.fun)):.3g}")
    return float(result.x[0]), math.exp(result.x[1])


def fit_pole(freq, ratio):
    """Time constant of a single pole from where the ratio falls to 1 / sqrt(2)."""
    freq = np.asarray(freq)
    magnitude = np.abs(np.asarray(ratio)) / abs(np.asarray(ratio)[0])
    below = np.flatnonzero(magnitude < math.sqrt(0.5))
    if below.size == 0 or below[0] == 0:
        raise DataError("the ratio never falls to 1 / sqrt(2) inside the sweep")
    k = below[0]
    level = np.log(magnitude[k - 1:k + 1])
    fraction = (math.log(math.sqrt(0.5)) - level[0]) / (level[1] - level[0])
    corner = math.exp(math.log(freq[k - 1]) + fraction * math.log(freq[k] / freq[k - 1]))
    return 1 / (2 * math.pi * corner)


def fit_imbalance(time, current, tstep, step, tau, span=30e-6):
    """The pair's In - Ip after a step of Ib, as a share of the step that passes through two lags of tau.

    The share is the area of the imbalance over span after the step, against the step times tau,
    so that the charge it puts into X is kept. It is negative when the n side lags.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= tstep - 4e-6 and tstep + span <= time[-1] * (1 + 1e-9)):
        raise DataError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold the step at "
                        f"{tstep:g} s and {span:g} s after it")
    rest = waves.mean(time, current, tstep - 4e-6, tstep)
    area = waves.mean(time, current - rest, tstep, tstep + span) * span
    return area / (step * tau)


def law_factor(time, current, total, ib, dc_term, period, tmeas):
    """Mean of what the core delivers, less its DC term, against i^2 / (8 Ib), checked for drift."""
    start, stop = waves.whole_periods(time, tmeas, period, minimum=10)

    def law(a, b):
        ideal = waves.mean(time, current ** 2, a, b) / (8 * ib)
        if ideal <= 0:
            raise DataError("no input current in the law window")
        return (waves.mean(time, total, a, b) - 2 * dc_term * ib) / ideal

    half = round((stop - start) / period) // 2 * period
    first, last = law(start, start + half), law(stop - half, stop)
    if abs(last - first) > 0.005:
        raise DataError(f"law moves from {first:.4f} to {last:.4f} across the window, not settled")
    return law(start, stop)


def fundamental(time, values, freq, start, stop):
    phasor = np.exp(-2j * np.pi * freq * time)
    return 2 * (waves.mean(time, values * phasor.real, start, stop)
                + 1j * waves.mean(time, values * phasor.imag, start, stop))


# BLOCK RUNS

def blocks(folder, env, iop):
    ngspice(folder, "blocks", block_deck(ROOT / "tb/model/blocks.sp", env)
            + "\n".join(param_lines({"iop": iop})) + "\n.end\n")
    return [waves.read(folder / f"blocks_{name}.dat") for name in ("op", "ac", "dc", "level", "stage")]


def fit_blocks(op, ac, dc, level, stage, iref, temp):
    ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    p = {}
    vdd = op.constant("vdd_v")
    p["rin"] = op.constant("rin")
    p["iref0"] = iref
    p["rref"] = op.constant("irefv") / iref
    p["kref"] = (op.constant("iconv") - iref) / iref
    p["tauclamp"] = CLAMP_TAU

    freq = ac.real("frequency")
    gota = ac.real("gota_re") + 1j * ac.real("gota_im")
    p["gota"] = abs(at(freq, gota.real, LAW_FREQ) + 1j * at(freq, gota.imag, LAW_FREQ))

    # DRV'S LEVEL AND SWING
    p["a0"], rest = fit_level(level.real("dx"), level.real("drvt"))
    p["ddrv"] = vdd - rest
    p["itail"], p["dhigh"], p["dlow"], p["wlow"] = fit_stage(
        stage.real("vout"), stage.real("ibal"), stage.real("isrc"), stage.real("isnk"),
        vdd, stage.constant("vref"), rest, p["gota"], p["a0"])
    admittance = 1 / (ac.real("zav_re") + 1j * ac.real("zav_im"))
    p["cav"] = at(freq, admittance.imag, CAP_FREQ) / (2 * np.pi * CAP_FREQ)
    admittance = 1 / (ac.real("zrt_re") + 1j * ac.real("zrt_im"))
    p["cr"] = at(freq, admittance.imag, CAP_FREQ) / (2 * np.pi * CAP_FREQ)
    if p["cav"] <= 0 or p["cr"] <= 0:
        raise DataError(f"averager or root capacitance not positive ({p['cav']:g}, {p['cr']:g} F)")

    # from 3 mV to 500 mV rms
    itest = dc.real("itest")
    use = (itest >= 20e-9) & (itest <= 4e-6)
    if use.sum() < 20:
        raise DataError("DC sweep holds fewer than 20 points between 20 nA and 4 uA")
    p["avis"], p["avvt"], p["avn"] = fit_ekv(dc.real("vav")[use], itest[use], ut)
    p["rtis"], p["rtvt"], p["rtn"] = fit_ekv(dc.real("vrt")[use], itest[use], ut)
    iout = dc.real("iout")
    if not iout[0] < 0:
        raise DataError(f"root mirror output at rest is {iout[0]:g} A, expected the current of Rout alone")
    p["rout"] = -0.1 / iout[0]
    ratio = {"nfb": (dc.real("ibn") + dc.real("ibp"))[use] / (2 * itest[use]),
             "mf": dc.real("iaf")[use] / itest[use],
             "mo": dc.real("iao")[use] / itest[use],
             "kroot": (iout + 0.1 / p["rout"])[use] / itest[use]}
    istart = dc.real("istart")
    p["ipd"] = float(istart[0])
    p["itrickle"] = float(istart[-1])
    if not 0 < p["itrickle"] < p["ipd"]:
        raise DataError(f"start-up cell: trickle {p['itrickle']:g} A, clamp {p['ipd']:g} A")
    supply = dc.real("icore")
    return p, ratio, itest, use, supply


# SCRIPT

def main():
    env = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_IREF", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise DataError(f"{name} is not set")
        env[name] = os.environ[name]
    folder = Path(env["SIGNOFF_DIR"])
    iref = float(env["SIGNOFF_IREF"])
    temp = float(env["SIGNOFF_TEMP"])
    tail = header_lines(env["SIGNOFF_HEADER"])

    osdi = folder / "dulrms.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "dulrms.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise DataError(f"openvaf failed: {result.stdout}{result.stderr}")

    # BLOCKS AT DC AND SMALL SIGNAL
    # The averaged current at 100 mV rms, were the detector exact, sets the AC runs' level.
    p, ratio, itest, use, supply = fit_blocks(*blocks(folder, env, 0.1 / (6 * 22e3)), iref, temp)
    iav = {vrms: vrms / (6 * p["rout"]) for vrms in LEVELS}
    for name in ("nfb", "mf", "mo", "kroot"):
        p[name] = at(itest[use], ratio[name], iav[0.1])
    ib = {vrms: p["nfb"] * p["mf"] * iav[vrms] for vrms in LEVELS}
    slope = np.polyfit(itest[use] * p["nfb"], supply[use], 1)[0]
    p["kib"] = slope - 1 + (1 + p["mo"]) / (p["nfb"] * p["mf"])

    # CONVEYOR AND CORE AT THREE BIASES
    levels = {}
    for k, vrms in enumerate(LEVELS, start=1):
        levels[f"ifb{k}"] = p["mf"] * iav[vrms]
        levels[f"vpk{k}"] = math.sqrt(2) * vrms
    ngspice(folder, "law", block_deck(ROOT / "tb/model/law.sp", env)
            + "\n".join(param_lines(levels)) + "\n.end\n")
    rest = waves.read(folder / "law_op.dat")
    small = waves.read(folder / "law_ac.dat")
    tran = waves.read(folder / "law_tran.dat")

    freq = small.real("frequency")
    biases = [ib[vrms] for vrms in LEVELS]
    terms = [rest.constant(f"isum{k}", positive=False) / (2 * biases[k - 1]) for k in (1, 2, 3)]
    p["dcterm"] = terms[1]

    # The pair's transconductance from DRV, less what the gate-drain capacitance carries
    # straight into X, which leads it by 90 deg.
    pair = [small.complex(f"g{k}") for k in (1, 2, 3)]
    conduct = [at(freq, g.real, LAW_FREQ) for g in pair]
    p["ibref"] = biases[1]
    p["gpair"], p["pexp"] = fit_power(biases, conduct, biases[1])
    band = (freq >= LAW_FREQ) & (freq <= 5 * LAW_FREQ)
    p["cff"] = float(np.mean([np.mean(-g.imag[band] / (2 * np.pi * freq[band])) for g in pair]))
    if not p["cff"] > 0:
        raise DataError(f"DRV to X feed-through of {p['cff']:g} F is not positive")

    # Above the restore's corner DRV's conductance is its DC one and the tees' loss.
    conductance, gate, series, resistor = fit_load(freq, small.complex("a2"), p["gota"])
    p["gtee"] = conductance - p["gota"] / p["a0"]
    if p["gtee"] < 0:
        raise DataError(f"DRV's conductance above 100 kHz, {conductance:g} S, is below its DC one")
    p["cdrv"], p["cz"], p["rz"] = gate, series, resistor

    ratio_rest = (np.abs(small.complex("hn2")) ** 2 + np.abs(small.complex("hp2")) ** 2) / 2
    p["hrest"], p["taurest"] = fit_rest(freq, np.sqrt(ratio_rest))
    leak = rest_share(LAW_FREQ, p["hrest"], p["taurest"]) ** 2

    restore = waves.read(folder / "law_restore.dat")
    lag = [fit_pole(restore.real("frequency"), restore.complex(name)) for name in ("rn", "rp")]
    p["taugate"] = float(np.mean(lag))

    time = tran.real("time")
    period = 1 / tran.constant("freq")
    tmeas = tran.constant("tmeas")
    p["kimb"] = fit_imbalance(time, tran.real("imbalance"), tran.constant("tstep"),
                              p["nfb"] * (levels["ifb3"] - levels["ifb1"]), p["taugate"])
    for k in (1, 2, 3):
        law = law_factor(time, tran.real(f"i{k}"), tran.real(f"isum{k}"), biases[k - 1],
                         terms[k - 1], period, tmeas)
        feed = 2 * np.pi * LAW_FREQ * p["cff"] / conduct[k - 1]
        p[f"ib{k}"] = biases[k - 1]
        p[f"law{k}"] = law * (1 + feed ** 2) / (1 - leak)

    # MODEL AND TRANSISTORS AT 100 MV RMS
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    card = [f"* dulrms model at {corner}, {temp:g} C. Generated by tb/model/fit.py, the model bench of signoff/dulrms.toml; "
            "make model-sweeps and make model-cards renew it.",
            ".subckt dulrms VDD VSS IN VCM IREF OUT",
            "NMODEL VDD VSS IN VCM IREF OUT DRV dulrms_fit",
            ".ends dulrms",
            ".model dulrms_fit dulrms"]
    card += [f"+ {name}={value:.6g}" for name, value in sorted(p.items())]
    (folder / "dulrms_fit.spice").write_text("\n".join(card) + "\n")

    bench = body(ROOT / "tb" / "convert.sp")
    runs = {}
    for name, lines in (("transistors", [f".include {env['SIGNOFF_HEADER']}",
                                         f".include {env['SIGNOFF_NETLIST']}"] + top_level()),
                        ("model", [".control", f"pre_osdi {osdi}", ".endc",
                                   f".include {folder / 'dulrms_fit.spice'}"])):
        run = folder / name
        run.mkdir(exist_ok=True)
        ngspice(run, "convert", "\n".join([f"* dulrms conversion, {name}"] + lines + bench
                                         + tail + [".param vrms=0.1 freq=1meg", ".end", ""]))
        runs[name] = convert.figures(waves.read(run / "convert.dat"))

    figures = [("agreement_db", runs["model"]["error_db"] - runs["transistors"]["error_db"]),
               ("error_db", runs["model"]["error_db"]),
               ("transistor_error_db", runs["transistors"]["error_db"]),
               ("model_idd_ua", runs["model"]["idd_ua"]),
               ("transistor_idd_ua", runs["transistors"]["idd_ua"])]
    figures += [(f"fit_{name}", value) for name, value in sorted(p.items())]
    return figures


if __name__ == "__main__":
    try:
        figures = main()
        for name, value in figures:
            if not math.isfinite(value):
                raise DataError(f"{name} is not finite")
    except (DataError, OSError, StopIteration, subprocess.TimeoutExpired) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.7g}")
