import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# An ideal loop: square law, rest gates that see no signal, no DC term, no trickle, a fast
# conveyor and averager ratios of one. The clamp starts the loop and is off once it runs. Vout = K Rout sqrt(mean(i^2) / (8 N)) with
# i = v / (Rs + Rin), so K = 6, N = 9/2 and Rout = Rs + Rin give Vout = Vrms.
IDEAL = ("law1=1 law2=1 law3=1 hrest=0 taurest=1 dcterm=0 itrickle=0 ipd=50e-9 mf=1 mo=1 "
         "nfb=4.5 rin=20e3 rout=21e3 gota=0.05 itail=1 a0=1e4 cdrv=5e-12 gpair=2e-5 pexp=0.5 cff=0")

DECK = """* dulrms model, ideal loop
.control
pre_osdi {osdi}
.endc
VSUP vdd 0 3.3
IREF vdd iref 10u
VCM vcm 0 1.65
VSIG src 0 dc 1.65 sin(1.65 {peak} 1meg)
RS src in 1k
NDUT vdd 0 in vcm iref out ideal
.model ideal dulrms {params}
COUT out 0 2p
.tran 5n 100u
.control
run
meas tran vout avg v(out) from=80u to=100u
.endc
.end
"""


def model_output(tmp_path, vrms, params):
    osdi = tmp_path / "dulrms.osdi"
    if not osdi.exists():
        subprocess.run(["openvaf", str(ROOT / "model" / "dulrms.va"), "-o", str(osdi)],
                       check=True, capture_output=True, timeout=120)
    deck = tmp_path / "ideal.sp"
    deck.write_text(DECK.format(osdi=osdi, peak=vrms * math.sqrt(2), params=params))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^vout\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout
    return float(match[1])


@pytest.mark.parametrize("vrms", [0.03, 0.3])
def test_ideal_loop_reads_the_rms(tmp_path, vrms):
    assert model_output(tmp_path, vrms, IDEAL) == pytest.approx(vrms, rel=0.01)


def test_half_root_ratio_halves_the_output(tmp_path):
    assert model_output(tmp_path, 0.1, IDEAL + " kroot=3") == pytest.approx(0.05, rel=0.01)


def test_law_factor_enters_as_its_root(tmp_path):
    output = model_output(tmp_path, 0.1, IDEAL.replace("law2=1", "law2=1.21"))
    assert output == pytest.approx(0.11, rel=0.01)
