import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "core_mismatch"
SEEDS = range(1, 41)
TERM = re.compile(r"^dc_term_pct = (\S+)", re.MULTILINE)
MOS = re.compile(r"sg13_hv_[np]mos")

# GROUPS
# selected by the gate net of the extracted device; every other MOS runs with mm_ok=0
GROUPS = {
    "all": r".",
    "n_replicas": r"^X\S+ \S+ xsq_gn3? ",
    "p_replicas": r"^X\S+ \S+ xsq_gp3? ",
    "sum_mirror": r"^X\S+ \S+ xsq_sn ",
    "cancellation": r"^X\S+ \S+ prest ",
    "feedback": r"^X\S+ \S+ (IAVF|xmir_nd) ",
    "reference_diodes": r"^X\S+ \S+ (ibn|ibp) ",
}


def extracted_deck():
    out = WORK / "base"
    command = ["signoff", "sim", "signoff/core.toml", "core", "--corner", "tt", "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    folder = out / "spec" / "core" / "tt"
    deck = (folder / "run.sp").read_text()
    if "cornerMOShv.lib mos_tt" not in deck or "foreach level" not in deck:
        sys.exit(f"{folder}/run.sp: not the core bench at tt")
    deck = re.sub(r"(cornerMOS[lh]v\.lib mos_tt)\b", r"\1_mismatch", deck)
    deck = re.sub(r"foreach level .*", "foreach level 0.794u", deck)
    return deck, (folder / "cells.spice").read_text()


def run_sample(folder, deck, cells, seed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(re.sub(r"\.option seed=\d+", f".option seed={seed}", deck))
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    found = TERM.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        sys.exit(f"{folder}: ngspice gave no dc_term_pct")
    return float(found[0])


def main(argv):
    workers = int(argv[1]) if len(argv) > 1 else 4
    shutil.rmtree(WORK, ignore_errors=True)
    deck, cells = extracted_deck()
    for group, pattern in GROUPS.items():
        selected = re.compile(pattern)
        lines = [line + " mm_ok=0" if MOS.search(line) and not selected.search(line) else line
                 for line in cells.splitlines()]
        copy = "\n".join(lines) + "\n"
        with ThreadPoolExecutor(workers) as pool:
            terms = list(pool.map(lambda seed: run_sample(WORK / group / str(seed), deck, copy, seed), SEEDS))
        sigma = float(np.std(terms, ddof=1))
        # A DC-term error d of 2 Ib moves the output by 4.5 d.
        print(f"{group}_dc_term_sigma_pct = {sigma:.4f}")
        print(f"{group}_output_sigma_pct = {4.5 * sigma:.3f}", flush=True)


if __name__ == "__main__":
    main(sys.argv)
