import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
RULES = HERE.parent / "layout" / "rules.py"
sys.path.insert(0, str(HERE / "cases"))

import make_gds_cases as cases  # noqa: E402

LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NAMES = [
    "lub_nplus_areas", "lub_ties", "lub_worst_um", "lub_violations",
    "metal1_wide_space_violations", "metal2_wide_space_violations", "metal3_wide_space_violations",
    "metal4_wide_space_violations", "metal5_wide_space_violations", "topmetal2_wide_space_violations",
    "metal_wide_space_violations",
]
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def run(path, *options):
    return subprocess.run([sys.executable, str(RULES), str(path), *options],
                          capture_output=True, text=True, timeout=120)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match[1]] = float(match[2])
    assert list(values) == NAMES
    return values


def cannot_run(result):
    return result.returncode == 2 and result.stdout == "" and result.stderr.strip() != ""


# LU.B LATCH-UP

def test_base_device_passes(tmp_path):
    result = run(cases.base(tmp_path / "base.gds"))
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["lub_worst_um"] == pytest.approx(cases.BASE_WORST, abs=0.002)
    assert values["lub_nplus_areas"] == 1 and values["lub_ties"] == 1
    assert values["lub_violations"] == 0 and values["metal_wide_space_violations"] == 0


@pytest.mark.parametrize("distances, worst, violations", [
    ([19.5, 12.0], 19.5, 0),
    ([12.0, 19.5], 19.5, 0),
    ([20.5, 19.5], 20.5, 1),
    ([19.5, 20.5], 20.5, 1),
    ([21.0, 8.0, 24.0, 3.0], 24.0, 2),
])
def test_latchup_worst_distance(tmp_path, distances, worst, violations):
    result = run(cases.latchup(tmp_path / "latchup.gds", distances))
    values = figures(result)
    assert values["lub_worst_um"] == pytest.approx(worst, abs=0.002)
    assert values["lub_violations"] == violations
    assert values["lub_nplus_areas"] == len(distances)
    assert result.returncode == (1 if violations else 0)


@pytest.mark.parametrize("dx, dy, fails", [
    (13.8, 13.8, False), (14.5, 14.5, True), (15.5, 12.0, False), (12.0, 16.5, True),
])
def test_latchup_distance_is_euclidean(tmp_path, dx, dy, fails):
    result = run(cases.latchup_diagonal(tmp_path / "diagonal.gds", dx, dy))
    values = figures(result)
    assert values["lub_worst_um"] == pytest.approx(math.hypot(dx, dy), abs=0.005)
    assert values["lub_violations"] == int(fails)
    assert result.returncode == int(fails)


@pytest.mark.parametrize("cover, fails", [
    (None, True), ("nwell", False), ("psd", False), ("nsd_block", False), ("pwell_block", False),
])
def test_latchup_only_checks_nplus_in_pwell(tmp_path, cover, fails):
    result = run(cases.latchup_covered(tmp_path / "covered.gds", cover))
    values = figures(result)
    assert values["lub_worst_um"] == pytest.approx(30.0 if fails else cases.BASE_WORST, abs=0.002)
    assert values["lub_violations"] == int(fails)
    assert result.returncode == int(fails)


@pytest.mark.parametrize("kind, worst", [("good", 10.0), ("open", 30.0), ("nwell", 30.0)])
def test_latchup_tie_needs_contact_outside_nwell(tmp_path, kind, worst):
    result = run(cases.latchup_tie(tmp_path / "tie.gds", kind))
    values = figures(result)
    assert values["lub_worst_um"] == pytest.approx(worst, abs=0.002)
    assert values["lub_ties"] == (2 if kind == "good" else 1)
    assert result.returncode == (0 if kind == "good" else 1)


# WIDE-METAL SPACING

@pytest.mark.parametrize("metal, width, space, run_length, fails", [
    ("metal1", 0.35, 0.21, 1.5, True),   # M1.e
    ("metal1", 0.35, 0.23, 1.5, False),
    ("metal1", 0.29, 0.20, 1.5, False),
    ("metal1", 0.35, 0.21, 0.9, False),
    ("metal2", 0.50, 0.23, 1.5, True),   # M2.e
    ("metal2", 0.50, 0.25, 1.5, False),
    ("metal2", 0.35, 0.23, 1.5, False),
    ("metal2", 0.38, 0.23, 1.5, False),
    ("metal2", 0.50, 0.23, 0.9, False),
    ("metal2", 10.5, 0.50, 11.0, True),  # M2.f
    ("metal2", 10.5, 0.61, 11.0, False),
    ("metal2", 9.5, 0.50, 11.0, False),
    ("metal2", 10.5, 0.50, 9.5, False),
    ("metal1", 10.5, 0.50, 11.0, True),  # M1.f
    ("metal5", 10.5, 0.50, 11.0, True),  # M5.f
    ("topmetal2", 6.0, 4.5, 51.0, True),  # TM2.bR
    ("topmetal2", 6.0, 5.1, 51.0, False),
    ("topmetal2", 4.5, 4.5, 51.0, False),
    ("topmetal2", 6.0, 4.5, 49.0, False),
])
def test_wide_space_known_answers(tmp_path, metal, width, space, run_length, fails):
    result = run(cases.metal_pair(tmp_path / "pair.gds", metal, width, space, run_length))
    values = figures(result)
    expected = {name: 0 for name in METALS}
    expected[metal] = int(fails)
    assert {name: values[f"{name}_wide_space_violations"] for name in METALS} == expected
    assert values["metal_wide_space_violations"] == int(fails)
    assert result.returncode == int(fails)


@pytest.mark.parametrize("metal", ["metal2", "metal3", "metal4", "metal5"])
def test_wide_space_on_every_middle_metal(tmp_path, metal):
    result = run(cases.metal_pair(tmp_path / "pair.gds", metal, 0.5, 0.23, 1.5))
    values = figures(result)
    assert values[f"{metal}_wide_space_violations"] == 1
    assert values["metal_wide_space_violations"] == 1
    assert result.returncode == 1


def test_wide_space_counts_each_gap_once(tmp_path):
    result = run(cases.metal_pair(tmp_path / "pair.gds", "metal2", 10.5, 0.2, 11.0, neighbour=10.5))
    values = figures(result)
    assert values["metal2_wide_space_violations"] == 1
    assert result.returncode == 1


def test_wide_space_finds_notch(tmp_path):
    result = run(cases.metal_notch(tmp_path / "notch.gds", "metal3", 0.5, 0.23, 2.0))
    assert figures(result)["metal3_wide_space_violations"] == 1
    assert result.returncode == 1


def test_topmetal2_inductor_is_exempt(tmp_path):
    result = run(cases.metal_pair(tmp_path / "pair.gds", "topmetal2", 6.0, 4.5, 51.0, inductor=True))
    assert figures(result)["topmetal2_wide_space_violations"] == 0
    assert result.returncode == 0


# FILE AND INPUT ERRORS

def test_missing_file_fails(tmp_path):
    assert cannot_run(run(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    assert cannot_run(run(cases.garbled(tmp_path / "garbled.gds")))


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n" * 20)
    assert cannot_run(run(path))


def test_cell_choice(tmp_path):
    path = cases.two_tops(tmp_path / "two_tops.gds")
    assert cannot_run(run(path))
    assert cannot_run(run(path, "--cell", "nocell"))
    result = run(path, "--cell", "core")
    assert result.returncode == 0, result.stderr
    assert figures(result)["lub_worst_um"] == pytest.approx(cases.BASE_WORST, abs=0.002)


def test_nplus_without_tie_fails(tmp_path):
    assert cannot_run(run(cases.no_tie(tmp_path / "no_tie.gds")))


def test_no_activ_fails(tmp_path):
    assert cannot_run(run(cases.no_activ(tmp_path / "no_activ.gds")))


def test_tie_without_nplus_fails(tmp_path):
    assert cannot_run(run(cases.latchup(tmp_path / "tie_only.gds", [])))
