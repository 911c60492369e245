import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("sweeps_model", ROOT / "tb" / "sweeps" / "model.py")
sweeps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sweeps)

from waves import DataError  # noqa: E402


@pytest.mark.parametrize("target", [1.0, 2.0, 5.0])
def test_pulse_train_crest_is_one_over_root_duty(target):
    values = sweeps.pulse_train(target, period=10e-6)
    assert sweeps.stimulus.crest(values) == pytest.approx(target, rel=0.02)
    assert abs(sweeps.stimulus.level(values)[0]) < 1e-12


@pytest.mark.parametrize("target", [1.5, 2.8, 5.0])
def test_clipped_multitone_meets_its_crest(target):
    values = sweeps.clipped_to(sweeps.in_phase_multitone(), target)
    assert sweeps.stimulus.crest(values) == pytest.approx(target, rel=1e-6)


def test_clipping_cannot_raise_the_crest():
    with pytest.raises(DataError, match="below"):
        sweeps.clipped_to(sweeps.in_phase_multitone(), 6.0)


def test_wave_text_holds_rms_and_period():
    # The PWL's edges take a little of the rms, so the flat top sits just above 0.3 V.
    text = sweeps.wave_text(sweeps.pulse_train(1.0), 0.3)
    assert ".param wave_period=1u" in text
    first = float(text.split("pwl(")[1].split()[2])
    assert 0.3 < first < 0.31
    assert f"1000n {first:.7f}" in text


def test_run_length_grows_at_low_level_and_frequency():
    short = sweeps.run_length(0.3, 1e6)
    long = sweeps.run_length(0.003, 1e5)
    assert long[0] > short[0] and long[1] > short[1]
    assert long[0] - long[1] == pytest.approx(100e-6)
    assert sweeps.run_length(0.1, 2e7)[2] == pytest.approx(0.5e-9)


def test_missing_fit_folder_fails(tmp_path):
    with pytest.raises(DataError, match="no fitted model"):
        sweeps.fitted([tmp_path])


def test_two_fits_of_one_name_fail(tmp_path):
    for top in ("a", "b"):
        folder = tmp_path / top / "spec" / "model" / "tt"
        folder.mkdir(parents=True)
        (folder / "dulrms_fit.spice").write_text("* fit\n")
    with pytest.raises(DataError, match="two fits"):
        sweeps.fitted([tmp_path / "a", tmp_path / "b"])


def test_offset_figures_are_named_by_their_input_dc():
    figures = [("error_db", 0.27), ("shift_db", -0.0007), ("shift_db", 0.0008),
               ("shift50_db", -0.0036), ("shift50_db", 0.0035)]
    named = sweeps.offset_figures(figures)
    assert named == {"error_db": 0.27, "shift_m10_db": -0.0007, "shift_p10_db": 0.0008,
                     "shift_m50_db": -0.0036, "shift_p50_db": 0.0035}


def test_offset_figures_out_of_order_fail():
    figures = [("error_db", 0.27), ("shift50_db", -0.0036), ("shift50_db", 0.0035),
               ("shift_db", -0.0007), ("shift_db", 0.0008)]
    with pytest.raises(DataError, match="expected"):
        sweeps.offset_figures(figures)


def test_offset_figures_missing_one_fail():
    with pytest.raises(DataError, match="expected"):
        sweeps.offset_figures([("error_db", 0.27), ("shift_db", -0.0007)])
