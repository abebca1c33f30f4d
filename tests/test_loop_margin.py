import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_margin  # noqa: E402


def grid(low=0.01, high=1e8, points_per_decade=40):
    count = int(round(math.log10(high / low) * points_per_decade))
    return [low * 10 ** (k / points_per_decade) for k in range(count + 1)]


def integrator_with_pole(crossing_hz, margin_deg, sign=1):
    """K / (s (1 + s/p)), with K and p set so that |T| = 1 at crossing_hz and PM = margin_deg."""
    pole = 2 * math.pi * crossing_hz / math.tan(math.radians(90 - margin_deg))
    wc = 2 * math.pi * crossing_hz
    gain = wc * math.sqrt(1 + (wc / pole) ** 2)
    return lambda f: sign * gain / (1j * 2 * math.pi * f * (1 + 1j * 2 * math.pi * f / pole))


def write(path, function, frequencies=None):
    # As ngspice's wrdata writes a complex vector
    rows = []
    for f in frequencies or grid():
        value = function(f)
        rows.append(f" {f:.8e}  {value.real:.8e}  {value.imag:.8e} \n")
    path.write_text("".join(rows))
    return path


# KNOWN ANSWERS
@pytest.mark.parametrize("crossing_hz, margin_deg", [(1e6, 45.0), (6e5, 60.0), (2e3, 80.0)])
def test_known_margin_and_crossing(tmp_path, crossing_hz, margin_deg):
    path = write(tmp_path / "loop.dat", integrator_with_pole(crossing_hz, margin_deg))
    frequency, margin, _ = loop_margin.worst_margin([path])
    assert margin == pytest.approx(margin_deg, abs=0.5)
    assert frequency == pytest.approx(crossing_hz, rel=0.02)


def test_inverted_loop_has_negative_margin(tmp_path):
    # Positive feedback: the same magnitude with the sign swapped
    path = write(tmp_path / "loop.dat", integrator_with_pole(1e6, 60.0, sign=-1))
    _, margin, _ = loop_margin.worst_margin([path])
    assert margin < 0


def test_lag_past_180_is_negative(tmp_path):
    # Three equal poles past the crossing put the phase below -180
    def loop(f):
        s = 1j * 2 * math.pi * f
        return 1e3 / (1 + s / (2 * math.pi * 1e3)) ** 3
    frequency, margin, _ = loop_margin.worst_margin([write(tmp_path / "loop.dat", loop)])
    assert margin < 0
    assert frequency == pytest.approx(1e3 * math.sqrt(1e3 ** (2 / 3) - 1), rel=0.02)


# WORST OF SEVERAL
@pytest.mark.parametrize("order", [(45.0, 70.0), (70.0, 45.0)])
def test_worst_of_two_files_in_either_order(tmp_path, order):
    paths = [write(tmp_path / f"loop{k}.dat", integrator_with_pole(1e5 * (k + 1), margin))
             for k, margin in enumerate(order)]
    frequency, margin, path = loop_margin.worst_margin(paths)
    assert margin == pytest.approx(45.0, abs=0.5)
    assert path == str(paths[order.index(45.0)])
    assert frequency == pytest.approx(1e5 * (order.index(45.0) + 1), rel=0.02)


def test_worst_of_two_crossings_in_one_loop(tmp_path):
    # The gain rises through 0 dB at a few hertz, falls at 1 kHz, rises and falls again past 1 MHz
    def loop(f):
        s = 1j * 2 * math.pi * f
        slow = s / (2 * math.pi * 3) / (1 + s / (2 * math.pi * 10)) / (1 + s / (2 * math.pi * 300))
        return slow * 4 + 3 * (s / (2 * math.pi * 1e6)) ** 2 / (1 + s / (2 * math.pi * 2e6)) ** 3
    found = loop_margin.crossings(loop_margin.read_loop(write(tmp_path / "loop.dat", loop)))
    assert len(found) >= 2
    _, margin, _ = loop_margin.worst_margin([tmp_path / "loop.dat"])
    assert margin == pytest.approx(min(m for _, m in found))


# MAIN
def test_main_prints_both_figures(tmp_path, capsys):
    write(tmp_path / "dm_phi1.dat", integrator_with_pole(5e5, 75.0))
    write(tmp_path / "dm_phi2.dat", integrator_with_pole(6e5, 65.0))
    write(tmp_path / "cm.dat", integrator_with_pole(2e5, 50.0))
    status = loop_margin.main([str(tmp_path), "--loop", "phase_margin_deg=dm_phi1.dat,dm_phi2.dat",
                               "--loop", "cmfb_phase_margin_deg=cm.dat"])
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["phase_margin_deg"]) == pytest.approx(65.0, abs=0.5)
    assert float(figures["unity_gain_hz"]) == pytest.approx(6e5, rel=0.02)
    assert float(figures["cmfb_phase_margin_deg"]) == pytest.approx(50.0, abs=0.5)
    assert float(figures["cmfb_unity_gain_hz"]) == pytest.approx(2e5, rel=0.02)


# BAD INPUT
def test_missing_file_fails(tmp_path, capsys):
    write(tmp_path / "dm_phi1.dat", integrator_with_pole(5e5, 75.0))
    assert loop_margin.main([str(tmp_path), "--loop", "phase_margin_deg=dm_phi1.dat,dm_phi2.dat"]) == 1
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert "phase_margin_deg" not in captured.out


def test_no_crossing_fails(tmp_path):
    path = write(tmp_path / "loop.dat", lambda f: 0.5 + 0j)
    with pytest.raises(loop_margin.LoopDataError, match="never falls"):
        loop_margin.worst_margin([path])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 1.0e+00  2.0e+00  0.0e+00\n 2.0e+00  oops  0.0e+00\n")
    with pytest.raises(loop_margin.LoopDataError, match="not a number"):
        loop_margin.read_loop(path)


def test_real_only_file_fails(tmp_path):
    # A magnitude written without its imaginary part has lost the phase
    path = tmp_path / "loop.dat"
    path.write_text(" 1.0e+00  2.0e+00\n 2.0e+00  1.0e+00\n")
    with pytest.raises(loop_margin.LoopDataError, match="columns"):
        loop_margin.read_loop(path)


def test_falling_frequencies_fail(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 2.0e+00  2.0e+00  0.0e+00\n 1.0e+00  1.0e+00  0.0e+00\n")
    with pytest.raises(loop_margin.LoopDataError, match="rising"):
        loop_margin.read_loop(path)


def test_bad_figure_name_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        loop_margin.main([str(tmp_path), "--loop", "margin=loop.dat"])
