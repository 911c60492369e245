import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = re.compile(r"^(X\S+)\s.*\b(sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh|cap_cmim)\b", re.IGNORECASE)
SPREAD = re.compile(r"row gain_spread, \S+ on the schematic: (\S+) .*sigma/mean of (\d+) samples")

# GROUPS
# block and instance-name prefix; every kit device outside the group runs with mm_ok=0
GROUPS = {
    "n_replicas": [("squarer", "XMNS2"), ("squarer", "XMNS3")],
    "p_replicas": [("squarer", "XMPS2"), ("squarer", "XMPS3")],
    "sum_mirror": [("squarer", "XMPM")],
    "cancellation": [("mirrors", "XMK")],
    "pair_and_references": [("squarer", "XMNS "), ("squarer", "XMPS "), ("squarer", "XMNR"), ("squarer", "XMPR")],
    "feedback": [("mirrors", "XMP"), ("mirrors", "XMN")],
    "averager": [("averager", "XMA")],
    "root_mirror": [("rootmirror", "XMR")],
    "input_and_output_resistors": [("conveyor", "XRI"), ("rootmirror", "XRO")],
    "resistors_and_capacitors": [(block, "XR") for block in ("conveyor", "rootmirror", "squarer")]
    + [(block, "XC") for block in ("squarer", "averager", "rootmirror")],
}


def in_group(block, line, members):
    return any(block == member_block and line.startswith(prefix) for member_block, prefix in members)


def write_copy(group, folder):
    ip = folder / "ip"
    ip.mkdir(parents=True, exist_ok=True)
    for source in (ROOT / "ip").glob("*.spice"):
        block = source.stem
        lines = []
        for line in source.read_text().splitlines():
            match = KIT.match(line)
            if match and not in_group(block, line, GROUPS[group]):
                code = line.split(";")[0].rstrip()
                line = f"{code} mm_ok=0"
            lines.append(line)
        (ip / source.name).write_text("\n".join(lines) + "\n")

    config = (ROOT / "signoff" / "dulrms.toml").read_text()
    config = config.replace('schematic = "ip/{cell}.spice"', f'schematic = "{ip.relative_to(ROOT)}/{{cell}}.spice"')
    path = folder / "dulrms.toml"
    path.write_text(config)
    return path


def run(group, cores):
    folder = ROOT / "build" / "mismatch" / group
    shutil.rmtree(folder, ignore_errors=True)
    config = write_copy(group, folder)
    # The configuration takes the core from its extraction, which would keep the mismatch of
    # every core device whatever the edited schematics say. --schematic runs the core from them.
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "convert", "--corner", "tt", "--schematic",
               "--at", "vrms=0.1", "-j", str(cores), "--out", str((folder / "out").relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = SPREAD.search(line)
        if match:
            return float(match[1]), int(match[2])
    sys.exit(f"{group}: no gain_spread row in the run\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


def main(argv):
    cores = int(argv[1]) if len(argv) > 1 else 4
    groups = argv[2:] or list(GROUPS)
    total = 0.0
    for group in groups:
        spread, samples = run(group, cores)
        total += spread**2
        print(f"{group}_pct = {100 * spread:.3f}", flush=True)
    print(f"root_sum_pct = {100 * total ** 0.5:.3f}")


if __name__ == "__main__":
    main(sys.argv)
