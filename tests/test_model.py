import importlib.util
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import keisrmod_model as model  # noqa: E402

# KNOWN ANSWERS OF THE IDEAL LOOP
IDEAL = {"density_03": 0.625, "density_m06": 0.25, "sqnr_db": 95.0,
         "x1_peak_v": 0.24, "x2_peak_v": 0.075}


def known_answer_misses(module, loop):
    """Where a loop departs from the ideal loop's known answers."""
    misses = []
    for key, vin in (("density_03", 0.3), ("density_m06", -0.6)):
        bits, _, _ = module.simulate(loop, np.full(256, vin))
        if abs(bits.mean() - IDEAL[key]) > 1e-9:
            misses.append(f"{key}: {bits.mean():.5f}")
    sqnr = module.sndr_db(loop)
    if abs(sqnr - IDEAL["sqnr_db"]) > 2:
        misses.append(f"sqnr_db: {sqnr:.1f}")
    x1_peak, x2_peak = module.dc_peaks(loop, 0.3)
    for key, value in (("x1_peak_v", x1_peak), ("x2_peak_v", x2_peak)):
        if abs(value / IDEAL[key] - 1) > 0.15:
            misses.append(f"{key}: {value:.3f}")
    return misses


def patched_model(tmp_path, patch):
    """The model module of a copy of model/ with a patch of tests/faults applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / patch)], check=True)
    spec = importlib.util.spec_from_file_location(f"patched_{patch.split('.')[0]}", copy / "model" / "keisrmod_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def ideal():
    return model.ideal_loop()


# IDEAL LOOP
def test_density_exact_in_256_periods(ideal):
    for vin, density in ((0.3, 0.625), (-0.6, 0.25)):
        bits, _, _ = model.simulate(ideal, np.full(256, vin))
        assert bits.mean() == density


def test_sqnr_at_minus_6_dbfs(ideal):
    assert model.sndr_db(ideal) == pytest.approx(95, abs=2)


def test_ideal_peaks(ideal):
    x1_peak, x2_peak = model.dc_peaks(ideal, 0.3)
    assert x1_peak == pytest.approx(0.24, rel=0.05)
    assert x2_peak == pytest.approx(0.075, rel=0.05)


def test_ideal_loop_has_no_misses(ideal):
    assert known_answer_misses(model, ideal) == []


# FAULTS THAT MUST BE CAUGHT
def test_doubled_c1_caught(ideal):
    doubled = replace(ideal, cint_f=ideal.cint_f / 2)
    assert doubled.c1 == pytest.approx(0.4)
    assert known_answer_misses(model, doubled)


def test_swapped_phases_caught(tmp_path):
    swapped = patched_model(tmp_path, "model_swap_phases.patch")
    assert known_answer_misses(swapped, swapped.ideal_loop())


def test_dac_sign_follows_dout(ideal):
    # A DAC that adds instead of subtracting rails both integrators.
    flipped = replace(ideal, vref_v=-1.2, x1_swing_v=0.7, x2_swing_v=0.7)
    assert model.stable_input_v(flipped) == 0.0


# COEFFICIENTS
def test_coefficients_of_the_plan(ideal):
    assert ideal.c1 == pytest.approx(0.2)
    assert ideal.c2 == pytest.approx(0.15)
    assert ideal.k1_over_k2 == pytest.approx(3.62 / 7.63)


def test_finite_gain_moves_density_little(ideal):
    real = replace(ideal, opamp1_gain=10 ** (80 / 20), opamp1_ugf_hz=0.6e6, vlin_v=0.08)
    assert model.ones_density(real, 0.3, periods=4096) == pytest.approx(0.625, abs=0.002)


def test_phase_width_error_moves_density(ideal):
    # Input phase 2% longer than the DAC phase: density off by 2% of 0.125.
    longer = replace(ideal, phi1_width_s=ideal.phi1_width_s * 1.02, phi1_start_s=-0.01 * model.PERIOD / 2)
    assert model.ones_density(longer, 0.3, periods=8192) == pytest.approx(0.5 + 0.125 * 1.02, abs=0.0015)


# STABILITY
def test_stable_input_of_ideal_loop_with_swing(ideal):
    clipped = replace(ideal, x1_swing_v=0.9, x2_swing_v=0.7)
    assert 0.9 <= model.stable_input_v(clipped) <= 1.15


def test_low_rc_scales_both_capacitors(ideal):
    low = model.low_rc(ideal)
    assert low.c1 == pytest.approx(0.25)
    assert low.c2 == pytest.approx(0.1875)


# BLOCK RESULTS
def test_missing_block_value_fails():
    with pytest.raises(KeyError):
        model.from_blocks({"rin_ohm": 990e3})


# NOISE
def test_noise_sequence_matches_its_density(ideal):
    white = 1e-14
    noisy = replace(ideal, noise_white_v2_hz=white, noise_corner_hz=0.0)
    noise = model.input_noise(noisy, 1 << 16, seed=3)
    assert noise.var() == pytest.approx(white / (2 * model.PERIOD), rel=0.05)
    assert np.array_equal(noise, model.input_noise(noisy, 1 << 16, seed=3))
