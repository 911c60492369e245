import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE / "cases"), str(HERE.parent / "tb" / "post")]

import harness  # noqa: E402
import make_cases  # noqa: E402
import waves  # noqa: E402

LEVELS = ["lo", "mid", "hi"]
NAMES = ["dc_term_pct"] + ["law_1mhz_pct"] * 3 + ["law_1mhz_worst_pct", "sum_leak_500k_pct"]
FILES = ["sq_dc.dat"] + [f"sq_tran_{level}.dat" for level in LEVELS + ["500k"]]

TERMS = {"lo": 0.004, "mid": 0.002, "hi": -0.003}
DCS = {"lo": 0.003, "mid": -0.001, "hi": 0.002}
LAWS = {"lo": 0.15, "mid": 0.08, "hi": -0.04}


def levels(lo, mid, hi):
    return {"lo": lo, "mid": mid, "hi": hi}


def run(folder, terms=TERMS, dcs=DCS, laws=LAWS, leak=0.3):
    make_cases.squarer(folder, terms, dcs, laws, leak)
    return harness.call("squarer", folder)


# KNOWN ANSWERS

@pytest.mark.parametrize("terms, expected", [
    # Unequal extremes of both signs, in both orders along the sweep, with the worst at an end
    # or in the middle: a script that takes the largest, the smallest or drops the sign is caught.
    (levels(0.004, 0.001, -0.006), -0.6),
    (levels(-0.006, 0.001, 0.004), -0.6),
    (levels(0.006, -0.001, -0.004), 0.6),
    (levels(-0.004, -0.001, 0.006), 0.6),
    (levels(0.002, -0.005, 0.003), -0.5),
    (levels(-0.002, 0.005, -0.003), 0.5),
])
def test_dc_term_is_the_worst_with_its_sign(tmp_path, terms, expected):
    figures = harness.figures(run(tmp_path, terms=terms))
    assert [name for name, _ in figures] == NAMES
    assert figures[0][1] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("dcs, laws", [
    (DCS, LAWS),
    (levels(-0.002, 0.0, 0.004), levels(-0.03, 0.12, 0.05)),
])
def test_law_per_level(tmp_path, dcs, laws):
    figures = harness.figures(run(tmp_path, dcs=dcs, laws=laws))
    assert [name for name, _ in figures] == NAMES
    for (_, value), level in zip(figures[1:4], LEVELS):
        # The DC term counts 2 ib dc against a mean of i^2 / (8 ib) near 0.23 ib, so it weighs 9 times.
        assert value == pytest.approx(make_cases.sq_law_expected(dcs[level], laws[level]), abs=2e-3)


@pytest.mark.parametrize("leak", [0.0, 0.12, 0.45])
def test_sum_leak_at_500k(tmp_path, leak):
    # The squared sine's own components sit at DC and 1 MHz, so only the leak is read at 500 kHz.
    figures = harness.figures(run(tmp_path, leak=leak))
    assert figures[5] == ("sum_leak_500k_pct", pytest.approx(100 * leak, abs=0.05))


def test_sum_leak_ignores_the_settling_before_tmeas(tmp_path):
    make_cases.squarer(tmp_path)
    table = waves.read(tmp_path / "sq_tran_500k.dat")
    early = table.real("time") < table.constant("tmeas")
    make_cases.write(tmp_path / "sq_tran_500k.dat", [
        (name, table.real(name) + (5e-6 * np.sin(2 * np.pi * 5e5 * table.real("time")) * early
                                   if name == "isum" else 0))
        for name in ["time", "i", "isum", "ib", "freq", "tmeas"]])
    figures = harness.figures(harness.call("squarer", tmp_path))
    assert figures[5][1] == pytest.approx(30.0, abs=0.05)


def test_law_expected_counts_the_dc_term():
    assert make_cases.sq_law_expected(0.0, 0.05) == pytest.approx(5.0)
    assert make_cases.sq_law_expected(0.01, 0.0) == pytest.approx(100 * 0.02 / 0.225625)


@pytest.mark.parametrize("laws, expected", [
    (levels(0.15, -0.2, 0.05), -20.0),
    (levels(-0.2, 0.15, 0.05), -20.0),
    (levels(0.05, -0.15, 0.2), 20.0),
    (levels(0.2, 0.05, -0.15), 20.0),
])
def test_worst_law_keeps_its_sign(tmp_path, laws, expected):
    no_dc = levels(0.0, 0.0, 0.0)
    figures = harness.figures(run(tmp_path, dcs=no_dc, laws=laws))
    assert [value for _, value in figures[1:4]] == pytest.approx([100 * laws[level] for level in LEVELS], abs=2e-3)
    assert figures[4][1] == pytest.approx(expected, abs=2e-3)


def test_through_signoff_dir(tmp_path):
    make_cases.squarer(tmp_path, TERMS, DCS, LAWS)
    figures = harness.figures(harness.run("squarer", signoff_dir=tmp_path))
    assert [name for name, _ in figures] == NAMES
    assert figures[0][1] == pytest.approx(0.4, abs=1e-9)
    assert figures[4][1] == pytest.approx(make_cases.sq_law_expected(DCS["lo"], LAWS["lo"]), abs=2e-3)


# FAILURES

@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, name):
    make_cases.squarer(tmp_path)
    (tmp_path / name).unlink()
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert f"{name}: file not found" in result.stderr


@pytest.mark.parametrize("name, column", [
    ("sq_dc.dat", "ib"), ("sq_dc.dat", "isum"),
] + [(f"sq_tran_{level}.dat", column) for level in LEVELS
     for column in ["time", "i", "isum", "ib", "freq", "tmeas"]]
  + [("sq_tran_500k.dat", column) for column in ["time", "i", "isum", "freq", "tmeas"]])
def test_missing_column_fails(tmp_path, name, column):
    make_cases.squarer(tmp_path)
    harness.drop_column(tmp_path / name, column)
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert f"{name}: no column {column}" in result.stderr


@pytest.mark.parametrize("name", FILES)
def test_garbled_line_fails(tmp_path, name):
    make_cases.squarer(tmp_path)
    harness.garble(tmp_path / name)
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert f"{name}:6: not a number" in result.stderr
    with pytest.raises(waves.DataError, match="not a number"):
        waves.read(tmp_path / name)


def test_garbled_file_fails_through_the_script(tmp_path):
    make_cases.squarer(tmp_path)
    harness.garble(tmp_path / "sq_tran_mid.dat")
    result = harness.run("squarer", tmp_path)
    assert harness.failed(result)
    assert "sq_tran_mid.dat:6: not a number" in result.stderr


def test_too_few_periods_fail(tmp_path):
    make_cases.squarer(tmp_path)
    make_cases.sq_tran(tmp_path / "sq_tran_hi.dat", "hi", 0.0, 0.0, periods=9)
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert "sq_tran_hi.dat: 9 whole periods" in result.stderr


def test_unsettled_window_fails(tmp_path):
    make_cases.squarer(tmp_path)
    # 0.05 % points per period moves the law by 0.5 % points from one half of 20 periods to the other.
    make_cases.sq_tran(tmp_path / "sq_tran_lo.dat", "lo", 0.0, 0.1, drift=5e-4)
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert "sq_tran_lo.dat" in result.stderr and "not settled" in result.stderr


def test_slow_drift_within_the_limit_passes(tmp_path):
    make_cases.squarer(tmp_path, dcs=levels(0.0, 0.0, 0.0))
    make_cases.sq_tran(tmp_path / "sq_tran_lo.dat", "lo", 0.0, 0.1, drift=1e-4)
    figures = harness.figures(harness.call("squarer", tmp_path))
    # The law rises linearly, so the figure is the law at mid-window, 10.45 periods after tmeas.
    assert figures[1][1] == pytest.approx(100 * (0.1 + 1e-4 * 10.45), abs=2e-3)


def test_no_input_current_fails(tmp_path):
    make_cases.squarer(tmp_path)
    table = waves.read(tmp_path / "sq_tran_mid.dat")
    make_cases.write(tmp_path / "sq_tran_mid.dat", [
        (name, table.real(name) * (0 if name == "i" else 1))
        for name in ["time", "i", "isum", "ib", "freq", "tmeas"]])
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert "sq_tran_mid.dat: no input current" in result.stderr


def test_short_sweep_fails(tmp_path):
    make_cases.squarer(tmp_path)
    make_cases.write(tmp_path / "sq_dc.dat", [("ib", [1e-6, 2e-6]), ("isum", [2e-6, 4e-6])])
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert "sq_dc.dat: 2 sweep points" in result.stderr


def test_repeated_bias_fails(tmp_path):
    make_cases.squarer(tmp_path)
    make_cases.write(tmp_path / "sq_dc.dat", [("ib", [1e-6, 2e-6, 2e-6]), ("isum", [2e-6, 4e-6, 4e-6])])
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert "ib repeats" in result.stderr


def test_tied_dc_terms_of_opposite_sign_fail(tmp_path):
    make_cases.squarer(tmp_path)
    ib = [1e-6, 2e-6, 4e-6]
    make_cases.write(tmp_path / "sq_dc.dat", [("ib", ib), ("isum", [2 * x * f for x, f in zip(ib, [1.5, 1, 0.5])])])
    result = harness.call("squarer", tmp_path)
    assert harness.failed(result)
    assert "sq_dc.dat: worst DC term is undecided" in result.stderr


def _load_post():
    import importlib.util

    spec = importlib.util.spec_from_file_location("squarer_post", HERE.parent / "tb" / "post" / "squarer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_worst_rule():
    post = _load_post()
    assert post.worst([0.2, -0.3, 0.1], "x") == -0.3
    assert post.worst([-0.2, 0.3, -0.1], "x") == 0.3
    assert post.worst([0.3, 0.3], "x") == 0.3
    with pytest.raises(waves.DataError, match="undecided"):
        post.worst([-0.3, 0.1, 0.3], "x")
