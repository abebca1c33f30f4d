import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_total  # noqa: E402

def grid(low=0.4, high=250.0, points_per_decade=20):
    count = int(round(math.log10(high / low) * points_per_decade))
    return [low * 10 ** (k / points_per_decade) for k in range(count + 1)]


def spectrum(function, frequencies=None):
    return [(f, function(f)) for f in frequencies or grid()]


def test_white_noise_flat_gain():
    # 2 (a^2 + b^2) / h^2 over 199.5 Hz
    a, b, h = 3e-6, 4e-6, 10.0
    total = noise_total.input_noise(spectrum(lambda f: a), spectrum(lambda f: b), spectrum(lambda f: h), 0.5, 200)
    assert total == pytest.approx(math.sqrt(2 * (a * a + b * b) / h**2 * 199.5), rel=1e-6)


def test_integrator_shape_cancels():
    # Output noise and gain both fall as 1/f, so the input density is flat
    total = noise_total.input_noise(spectrum(lambda f: 1e-3 / f), spectrum(lambda f: 1e-3 / f), spectrum(lambda f: 100 / f), 0.5, 200)
    assert total == pytest.approx(math.sqrt(2 * 2e-6 / 1e4 * 199.5), rel=1e-6)


def test_flicker_band():
    # 1/f input density integrates to ln(400)
    total = noise_total.input_noise(spectrum(lambda f: 1e-6 / math.sqrt(f)), spectrum(lambda f: 0.0), spectrum(lambda f: 1.0), 0.5, 200)
    assert total == pytest.approx(math.sqrt(2e-12 * math.log(400)), rel=1e-6)


def test_phases_are_not_interchangeable_with_gain():
    # Doubling the gain must quarter the power, not halve it
    low = noise_total.input_noise(spectrum(lambda f: 1e-6), spectrum(lambda f: 1e-6), spectrum(lambda f: 1.0), 0.5, 200)
    high = noise_total.input_noise(spectrum(lambda f: 1e-6), spectrum(lambda f: 1e-6), spectrum(lambda f: 2.0), 0.5, 200)
    assert high == pytest.approx(low / 2, rel=1e-9)


def test_band_not_covered_fails():
    short = grid(1.0, 250.0)
    with pytest.raises(noise_total.NoiseDataError):
        noise_total.input_noise(spectrum(lambda f: 1e-6, short), spectrum(lambda f: 1e-6, short), spectrum(lambda f: 1.0, short), 0.5, 200)


def test_phase_grids_must_agree():
    with pytest.raises(noise_total.NoiseDataError):
        noise_total.input_noise(spectrum(lambda f: 1e-6), spectrum(lambda f: 1e-6, grid(0.4, 250, 10)), spectrum(lambda f: 1.0), 0.5, 200)


def test_gain_on_its_own_grid():
    # .ac and .noise place their points differently; a 1/f gain interpolates exactly in log-log
    coarse = grid(0.3, 300, 7)
    total = noise_total.input_noise(spectrum(lambda f: 1e-3 / f), spectrum(lambda f: 1e-3 / f), spectrum(lambda f: 100 / f, coarse), 0.5, 200)
    assert total == pytest.approx(math.sqrt(2 * 2e-6 / 1e4 * 199.5), rel=1e-6)


def test_gain_short_of_the_band_fails():
    with pytest.raises(noise_total.NoiseDataError):
        noise_total.input_noise(spectrum(lambda f: 1e-6), spectrum(lambda f: 1e-6), spectrum(lambda f: 1.0, grid(0.4, 100)), 0.5, 200)


def test_zero_gain_fails():
    with pytest.raises(noise_total.NoiseDataError):
        noise_total.input_noise(spectrum(lambda f: 1e-6), spectrum(lambda f: 1e-6), spectrum(lambda f: 0.0), 0.5, 200)


def test_known_files(tmp_path, capsys):
    # Written as ngspice's wrdata writes them
    for name, value in (("noise_phi1.dat", 3e-6), ("noise_phi2.dat", 4e-6), ("gain_phi1.dat", 10.0)):
        (tmp_path / name).write_text("".join(f" {f:.12e}  {value:.12e}\n" for f in grid()))
    assert noise_total.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("noise_uvrms = ")
    assert float(printed.split("=")[1]) == pytest.approx(math.sqrt(2 * (9e-12 + 16e-12) / 100 * 199.5) * 1e6, rel=1e-4)


def test_missing_file_fails(tmp_path, capsys):
    assert noise_total.main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    (tmp_path / "noise_phi1.dat").write_text("0.4 1e-6\n1.0 oops\n")
    with pytest.raises(noise_total.NoiseDataError):
        noise_total.read_spectrum(tmp_path / "noise_phi1.dat")


def test_three_columns_fail(tmp_path):
    (tmp_path / "gain_phi1.dat").write_text("0.4 1.0 0.0\n1.0 1.0 0.0\n")
    with pytest.raises(noise_total.NoiseDataError):
        noise_total.read_spectrum(tmp_path / "gain_phi1.dat")
