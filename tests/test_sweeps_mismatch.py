import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "sweeps"))

import mismatch  # noqa: E402


def value(run, corner, sample, figure):
    # distinct for every case, with a miss at ff_hot sample 7 of the start-up
    base = {"tt": 0.1, "ss_cold": 0.3, "ff_hot": -0.4}[corner]
    if run.startswith("startup") and corner == "ff_hot" and sample == 7 and figure == "error_db":
        return -1.2
    return round(base + 0.01 * sample + 0.001 * len(figure), 6)


def make(root, corners=("tt", "ss_cold", "ff_hot"), skip=None, garble=None, fail=None):
    for run, (bench, figures, nominal) in mismatch.RUNS.items():
        for corner in (["ss_cold"] if run == "startup_2u" else corners):
            suffix = "_tramp_2u" if run == "startup_2u" else ""
            for sample in range(0, mismatch.SAMPLES + 1):
                if (run, corner, sample) == skip:
                    continue
                name = f"{corner}{suffix}" + (f"_sample_{sample}" if sample else "")
                folder = Path(root) / (nominal if nominal and sample == 0 else run) / "spec" / bench / name
                folder.mkdir(parents=True)
                if (run, corner, sample) == fail:
                    text = "startup.py: output still outside 1 dB of 0.03 V\n"
                else:
                    text = "".join(f"{figure} = {value(run, corner, sample, figure)}\n" for figure in figures)
                if (run, corner, sample) == garble:
                    text = text.replace("= ", "= 0.1x", 1)
                (folder / "post.log").write_text(text)


def test_known_answer(tmp_path, capsys):
    make(tmp_path)
    assert mismatch.main(["mismatch.py", str(tmp_path)]) == 0
    with open(tmp_path / "mismatch.csv", newline="") as stream:
        lines = {(line["run"], line["corner"], line["figure"]): line for line in csv.DictReader(stream)}

    line = lines[("startup", "ff_hot", "error_db")]
    assert float(line["least"]) == pytest.approx(-1.2)
    assert float(line["greatest"]) == pytest.approx(-0.4 + 0.30 + 0.008)
    assert int(line["misses"]) == 1 and int(line["no_value"]) == 0
    assert float(line["nominal"]) == pytest.approx(-0.4 + 0.008)

    line = lines[("startup", "tt", "error_db")]
    values = [0.1 + 0.01 * k + 0.008 for k in range(1, 31)]
    mean = sum(values) / 30
    assert float(line["mean"]) == pytest.approx(mean)
    assert float(line["sigma"]) == pytest.approx((sum((v - mean) ** 2 for v in values) / 29) ** 0.5)
    assert int(line["misses"]) == 0
    assert ("startup_2u", "tt", "error_db") not in lines and ("startup_2u", "ss_cold", "error_db") in lines
    assert "| startup | ff_hot | error_db | -0.392 | -1.200 |" in capsys.readouterr().out


@pytest.mark.parametrize("low, high", [(-1.3, 0.9), (0.9, -1.3)])
def test_least_and_greatest_in_either_order(tmp_path, low, high):
    make(tmp_path)
    for sample, number in ((3, low), (4, high)):
        (tmp_path / "crest" / "spec" / "crest" / f"tt_sample_{sample}" / "post.log").write_text(
            f"error_db = {number}\ndrv_min_v = 1.2\ndrv_max_v = 3.1\n")
    assert mismatch.main(["mismatch.py", str(tmp_path)]) == 0
    with open(tmp_path / "mismatch.csv", newline="") as stream:
        line = next(line for line in csv.DictReader(stream)
                    if (line["run"], line["corner"], line["figure"]) == ("crest", "tt", "error_db"))
    assert float(line["least"]) == pytest.approx(-1.3) and float(line["greatest"]) == pytest.approx(0.9)
    assert int(line["misses"]) == 1


def test_sample_without_value_is_counted(tmp_path):
    make(tmp_path, fail=("startup", "ff_hot", 12))
    assert mismatch.main(["mismatch.py", str(tmp_path)]) == 0
    with open(tmp_path / "mismatch.csv", newline="") as stream:
        line = next(line for line in csv.DictReader(stream)
                    if (line["run"], line["corner"], line["figure"]) == ("startup", "ff_hot", "error_db"))
    assert int(line["no_value"]) == 1


@pytest.mark.parametrize("case, message", [
    ({"skip": ("crest", "tt", 5)}, "lacks sample 5"),
    ({"skip": ("crest_high", "ff_hot", 0)}, "no run without mismatch"),
    ({"garble": ("startup", "tt", 2)}, "is not a number"),
])
def test_bad_runs_fail(tmp_path, capsys, case, message):
    make(tmp_path, **case)
    assert mismatch.main(["mismatch.py", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_nominal_run_among_the_samples_fails(tmp_path, capsys):
    make(tmp_path)
    stray = tmp_path / "crest_high" / "spec" / "crest_high" / "tt"
    stray.mkdir()
    (stray / "post.log").write_text("shift_db = 0.1\ndrv_room_v = 0.3\nsettled_db = 0.2\n")
    assert mismatch.main(["mismatch.py", str(tmp_path)]) == 1
    assert "a nominal run in crest_high" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert mismatch.main(["mismatch.py", str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err
