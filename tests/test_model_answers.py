import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import keisrmod_model as model  # noqa: E402
import run  # noqa: E402

PERIOD = model.PERIOD
CORNER = {"vdd": 1.8, "temp": 27, "vcm": 0.6, "vrefp": 1.2, "vrefn": 0.0}


@pytest.fixture(scope="module")
def ideal():
    return model.ideal_loop()


def sine(length, signal_bin, amplitude, phase=0.0):
    k = np.arange(length)
    return amplitude * np.sin(2 * math.pi * signal_bin * k / length + phase)


def as_bits(stream):
    """A +-1 stream written as the bits that windowed_power maps back onto it."""
    return (1.0 + stream) / 2.0


def write_raw(path, vectors):
    """An ngspice ASCII raw file of one real plot; vectors starts with time."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


# SPECTRUM
@pytest.mark.parametrize("sndr", [40.0, 60.0])
def test_sndr_of_a_synthetic_stream(sndr):
    length = 65536
    each = 0.5 / math.sqrt(2 * 10 ** (sndr / 10))
    stream = sine(length, 37, 0.5) + sine(length, 61, each, 1.0) + sine(length, 101, each, 2.0)
    found, _ = model.spectrum_sndr(as_bits(stream), 37)
    assert found == pytest.approx(sndr, abs=0.3)


def test_band_powers_refuse_a_signal_outside_the_band():
    with pytest.raises(ValueError, match="signal bin 140"):
        model.band_powers(np.zeros(65536), 140)


def test_dr_of_a_known_floor(monkeypatch, ideal):
    # Two in-band tones of 1e-5 of full scale each: DR = 10 log10(1 / (2 * 1e-10)) = 96.99 dB
    def synthetic(loop, amplitude, periods, signal_bin, seed=1, phase=0.0):
        stream = sine(periods, signal_bin, amplitude / model.FULL_SCALE, phase)
        stream += sine(periods, 61, 1e-5, 1.0) + sine(periods, 101, 1e-5, 2.0)
        return as_bits(stream)

    monkeypatch.setattr(model, "sine_run", synthetic)
    expected = 10 * math.log10(1 / 2e-10)
    assert model.dynamic_range_db(ideal) == pytest.approx(expected, abs=0.3)
    mean, worst, powers = model.averaged_dr_db(ideal, runs=((37, 0.0, 1), (53, 1.0, 2)))
    assert len(powers) == 2
    assert mean == pytest.approx(expected, abs=0.3)
    assert worst == pytest.approx(expected, abs=0.3)
    # At -6 dBFS the same floor gives an SNDR 6 dB below the DR
    mean, worst, _ = model.averaged_sndr_db(ideal, runs=((37, 0.0, 1), (53, 1.0, 2)))
    assert mean == pytest.approx(expected - 20 * math.log10(2), abs=0.3)


def test_averaged_db_takes_mean_noise_and_the_worst_run_in_both_orders():
    quiet, loud = (1.0, 1e-9), (1.0, 3e-9)
    for powers in ([quiet, loud], [loud, quiet]):
        mean, worst = model.averaged_db(powers, 1.0, 1.0)
        assert mean == pytest.approx(10 * math.log10(1 / 2e-9))
        assert worst == pytest.approx(10 * math.log10(1 / 3e-9))
    # The signal power is referred from the run's amplitude to the reference
    mean, _ = model.averaged_db([(1e-6, 1e-9)], 1e-3, 1.0)
    assert mean == pytest.approx(90.0)


def test_worst_of_two_in_both_orders():
    assert run.worst(0.9, 1.05) == 0.9
    assert run.worst(1.05, 0.9) == 0.9


# NOISE
def test_noise_band_powers_follow_the_flicker_shape(ideal):
    white, corner = 1e-14, 100.0
    noisy = replace(ideal, noise_white_v2_hz=white, noise_corner_hz=corner)
    periods = 1 << 16
    freq = np.fft.rfftfreq(periods, PERIOD)
    low = (freq >= 2) & (freq < 20)
    high = (freq >= 2000) & (freq < 20000)
    power = np.zeros(len(freq))
    for seed in range(1, 9):
        power += np.abs(np.fft.rfft(model.input_noise(noisy, periods, seed))) ** 2
    shape = 1 + corner / freq[1:]
    expected = shape[low[1:]].mean() / shape[high[1:]].mean()
    assert power[low].mean() / power[high].mean() == pytest.approx(expected, rel=0.2)
    # The white part alone sets the level far above the corner
    level = power[high].mean() / 8 * 2 * PERIOD / periods
    assert level == pytest.approx(white * shape[high[1:]].mean(), rel=0.1)


# OFFSETS, WIDTHS AND INJECTION MOVE THE DENSITY
def test_opamp1_offset_moves_the_density_with_its_sign(ideal):
    # The virtual ground sits at vos1, which subtracts from the input and adds
    # to the DAC's returned charge: density = 0.5 + (vin - 2 vos1) / 2.4
    for vos1 in (10e-3, -10e-3):
        shifted = replace(ideal, vos1_v=vos1)
        expected = 0.5 + (0.3 - 2 * vos1) / (2 * model.FULL_SCALE)
        assert model.ones_density(shifted, 0.3) == pytest.approx(expected, abs=2e-4)


def ideal_blocks(**changes):
    """Block figures of the ideal loop, as model/blocks.py names them."""
    loop = model.ideal_loop()
    dead = 2e-9
    figures = {
        "period_s": PERIOD, "dead_rise_s": dead, "dead_fall_s": dead,
        "rin_ohm": loop.rin_ohm, "rdac1_ohm": loop.rdac1_ohm, "rdac0_ohm": loop.rdac0_ohm,
        "cint_f": loop.cint_f, "opamp1_dc_gain_db": 180.0, "ugf_hz": loop.opamp1_ugf_hz,
        "vlin_v": loop.vlin_v, "vos1_v": 0.0, "x1_swing_v": loop.x1_swing_v,
        "r2_ohm": loop.r2_ohm, "c2_f": loop.c2_f, "opamp2_dc_gain_db": 180.0, "x2_swing_v": loop.x2_swing_v,
        "ra_ohm": loop.ra_ohm, "rb_ohm": loop.rb_ohm, "cmp_offset_v": 0.0, "cmp_hysteresis_v": 0.0,
        "phi1_width_s": PERIOD / 2 - 2 * dead, "dac1_width_s": PERIOD / 2 - 2 * dead,
        "dac0_width_s": PERIOD / 2 - 2 * dead, "vrefp_v": 1.2, "vrefn_v": 0.0,
        "noise_white_v2_hz": 0.0, "noise_corner_hz": 0.0,
        "inject_rise_b1_v": 0.0, "inject_rise_b0_v": 0.0, "inject_fall_b1_v": 0.0, "inject_fall_b0_v": 0.0,
    }
    figures.update(changes)
    return figures


def test_dac_width_error_moves_the_density_with_its_sign():
    # Charge balance: vin * w_in = vref * (d * w1 - (1 - d) * w0)
    base = ideal_blocks()
    width = base["dac0_width_s"]
    for dac1, dac0 in ((0.9 * width, width), (width, 0.9 * width)):
        loop = model.from_blocks(ideal_blocks(dac1_width_s=dac1, dac0_width_s=dac0))
        expected = (0.3 * base["phi1_width_s"] + 1.2 * dac0) / (1.2 * (dac1 + dac0))
        assert model.ones_density(loop, 0.3) == pytest.approx(expected, abs=3e-4)


def test_from_blocks_places_the_phases():
    loop = model.from_blocks(ideal_blocks(dead_rise_s=3e-9, dead_fall_s=5e-9))
    assert loop.phi1_start_s == 3e-9
    assert loop.dac_start_s == PERIOD / 2 + 5e-9
    assert loop.vref_v == 1.2
    assert loop.opamp1_gain == pytest.approx(1e9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_injection_moves_the_density_by_bit(ideal, edge):
    # Each period's step adds to the DAC's charge balance in units of c1:
    # vin c1 + step + vref c1 (1 - 2 d) = 0, with the step taken when the DAC bit is set
    step, vin, vref, c1 = 2e-3, 0.3, model.FULL_SCALE, ideal.c1
    cases = {
        (1, 1): 0.5 + (vin + step / c1) / (2 * vref),
        (1, 0): (vin * c1 + vref * c1) / (2 * vref * c1 - step),
        (0, 1): (vin * c1 + vref * c1 + step) / (2 * vref * c1 + step),
    }
    for (one, zero), expected in cases.items():
        loop = replace(ideal, **{f"inject_{edge}_b1_v": one * step, f"inject_{edge}_b0_v": zero * step})
        assert model.ones_density(loop, vin) == pytest.approx(expected, abs=2e-4)


# OP-AMP STEP
def test_opamp1_step_slews_at_wt_vlin_when_compressed():
    dt, wt, vlin, gain = 1e-8, 1e8, 0.05, 1e4
    # Far into compression the pair gives its whole current and the slope is nil
    moved = model._opamp1_step(0.0, 20 * vlin, 20 * vlin, dt, wt, vlin, 0.0, gain, 1.0)
    assert moved == pytest.approx(dt * wt * vlin / (1 + dt * wt / gain), rel=1e-6)
    moved = model._opamp1_step(0.0, -20 * vlin, -20 * vlin, dt, wt, vlin, 0.0, gain, 1.0)
    assert moved == pytest.approx(-dt * wt * vlin / (1 + dt * wt / gain), rel=1e-6)


def test_opamp1_step_is_linear_and_clipped():
    dt, wt, vlin, gain = 1e-8, 1e8, 0.05, 1e4
    # Small error: backward Euler of dx1/dt = wt * (error - x1 / gain) about x1 = 0
    error = 1e-6
    moved = model._opamp1_step(0.0, error, error, dt, wt, vlin, 0.0, gain, 1.0)
    assert moved == pytest.approx(dt * wt * error / (1 + dt * wt * (1 + 1 / gain)), rel=1e-4)
    assert model._opamp1_step(0.0, 20 * vlin, 20 * vlin, 1.0, wt, vlin, 0.0, gain, 0.3) == 0.3
    assert model._opamp1_step(0.0, -20 * vlin, -20 * vlin, 1.0, wt, vlin, 0.0, gain, 0.3) == -0.3


# WINDOWS
def test_window_figures_of_a_known_trace():
    bits = np.array([1, 0, 1, 1], np.int8)
    x1_top = np.array([0.1, 0.4, 0.2, 0.3])
    x2_top = np.array([0.05, 0.01, 0.02, 0.06])
    x1_square = np.array([0.01, 0.04, 0.09, 0.16])
    x2_square = np.array([1e-4, 4e-4, 9e-4, 16e-4])
    found = model.window_figures((bits, x1_top, x2_top, x1_square, x2_square), 1, 3)
    assert found["density"] == pytest.approx(2 / 3)
    assert found["x1_peak_v"] == 0.4
    assert found["x2_peak_v"] == 0.06
    assert found["x1_rms_v"] == pytest.approx(math.sqrt(0.29 / 3))
    assert found["x2_rms_v"] == pytest.approx(math.sqrt(29e-4 / 3))
    with pytest.raises(ValueError, match="outside 4 periods"):
        model.window_figures((bits, x1_top, x2_top, x1_square, x2_square), 2, 3)


def test_trace_rms_of_the_ideal_limit_cycle(ideal):
    # At +0.3 V x1 rises by 0.06 V in phi1 and moves by 0.24 V in each DAC pulse
    found = model.dc_figures(ideal, 0.3)
    assert found["density"] == 0.625
    assert found["x1_peak_v"] == pytest.approx(0.24, rel=0.05)
    assert 0.05 < found["x1_rms_v"] < found["x1_peak_v"]


def test_range_figures_step_between_the_ends(ideal):
    found = model.range_figures(ideal)
    assert found["p09"]["density"] == pytest.approx(0.875)
    assert found["m09"]["density"] == pytest.approx(0.125)


def test_spread_is_half_the_range_over_the_mean():
    assert model.spread([0.9, 1.1, 1.0]) == pytest.approx(0.1)
    assert model.spread([1.1, 0.9]) == pytest.approx(0.1)


def test_comparison_prints_the_bench_names(ideal):
    figures = run.comparison(ideal)
    for name in ("x1_rms_v", "x2_rms_v", "density_p09", "density_m09", "x1_peak_p09_v", "x2_rms_m09_v",
                 "x1_rms_spread", "x2_rms_m09_spread"):
        assert math.isfinite(figures[name])
    assert figures["density_p09"] == pytest.approx(0.875)


# BLOCK REDUCTIONS ON WRITTEN RAW FILES
def test_coefficients_of_known_passives():
    found = blocks.coefficients({"rdac_ohm": 1e6, "cint_f": PERIOD / (2 * 1e6 * 0.2),
                                 "r2_ohm": 6.66e6, "c2_f": PERIOD / (6.66e6 * 0.15)})
    assert found["c1"] == pytest.approx(0.2)
    assert found["c2"] == pytest.approx(0.15)


def test_integrator2_reads_c2_and_swing(tmp_path):
    capacitance, current = 9.77e-12, 1e-7
    time = np.linspace(0, 1000e-6, 10001)
    ramp = np.clip(current * time / capacitance, None, 0.55)
    x2 = np.where(time < 500e-6, ramp, -0.6)
    write_raw(tmp_path / "integrator2.raw", {"time": time, "x2": x2, "current": np.full_like(time, current)})
    printed = {"reset_x2p": [0.9], "reset_x2n": [0.9], "reset_vgp": [0.9], "reset_vgn": [0.9],
               "open_x2p": [0.9], "open_x2n": [0.9], "r2_p_drop": [0.5], "r2_p_current": [0.5 / 6.6e6],
               "r2_n_drop": [0.5], "r2_n_current": [0.5 / 6.7e6], "opamp2_gain": [1e4]}
    found = blocks.integrator2(tmp_path, printed, CORNER)
    assert found["c2_f"] == pytest.approx(capacitance, rel=1e-6)
    assert found["r2_ohm"] == pytest.approx(6.65e6)
    assert found["x2_swing_v"] == pytest.approx(0.55)
    assert found["opamp2_dc_gain_db"] == pytest.approx(80)


def test_opamp1_pair_vlin_is_twice_id_over_gm():
    printed = {"pair_vgp": [0.6], "pair_vgn": [0.6], "pair_outp": [0.9], "pair_outn": [0.9],
               "pair_id1": [1e-6], "pair_gm1": [2e-5], "pair_id2": [1.2e-6], "pair_gm2": [2e-5]}
    assert blocks.opamp1_pair(printed, CORNER)["vlin_v"] == pytest.approx(0.11)


def test_opamp1_offset_takes_its_sign_from_x1p():
    assert blocks.opamp1_offset({"offset_x1p": [0.9012], "offset_x1n": [0.9]}) == pytest.approx(1.2e-3)
    assert blocks.opamp1_offset({"offset_x1p": [0.9], "offset_x1n": [0.9012]}) == pytest.approx(-1.2e-3)
    with pytest.raises(blocks.BlockRunError, match="offset_x1n printed 0 times"):
        blocks.opamp1_offset({"offset_x1p": [0.9]})


def comparator_raw(path, offset, hysteresis):
    """A ramp up and down in 0.1 mV steps, one a clock period, and the decisions of a latch."""
    vdd = CORNER["vdd"]
    steps = 60
    levels = np.concatenate((np.arange(-steps, steps + 1), np.arange(steps - 1, -steps - 1, -1))) * 1e-4 + 0.05e-3
    time, clock, level, q = [], [], [], []
    state = False
    for k, value in enumerate(levels):
        state = value > offset + (-hysteresis if state else hysteresis) / 2
        for share in np.linspace(0, 1, 20, endpoint=False):
            time.append((k + share) * PERIOD)
            clock.append(vdd if 0.02 < share < 0.5 else 0.0)
            level.append(value)
            q.append(vdd if state else 0.0)
    write_raw(path, {"time": np.array(time), "v(clksrc)": np.array(clock), "sum": np.array(level), "v(q)": np.array(q)})


def test_comparator_offset_and_hysteresis_from_written_decisions(tmp_path):
    comparator_raw(tmp_path / "cmp.raw", 0.5e-3, 0.4e-3)
    found = blocks.comparator(tmp_path / "cmp.raw", CORNER)
    assert found["cmp_offset_v"] == pytest.approx(0.5e-3, abs=1e-9)
    assert found["cmp_hysteresis_v"] == pytest.approx(0.4e-3, abs=1e-9)
    comparator_raw(tmp_path / "cmp.raw", -0.5e-3, 0.4e-3)
    assert blocks.comparator(tmp_path / "cmp.raw", CORNER)["cmp_offset_v"] == pytest.approx(-0.5e-3, abs=1e-9)


def grid(stop, edges, coarse=20e-9, fine=0.25e-9, near=4e-9):
    """Time points every coarse, and every fine within near of each edge."""
    points = [np.arange(0, stop, coarse)]
    points += [edge + np.arange(-near, near, fine) for edge in edges]
    time = np.unique(np.concatenate(points))
    return time[(time >= 0) & (time < stop)]


def pulses(time, starts, ends, ramp=2e-9):
    """Pulses of vdd with linear edges of the given length, each crossing vdd/2 at its start and end."""
    vdd = CORNER["vdd"]
    level = np.zeros_like(time)
    for start, end in zip(starts, ends):
        level += np.clip((time - start) / ramp + 0.5, 0, 1) - np.clip((time - end) / ramp + 0.5, 0, 1)
    return vdd * level


def phase_raw(path, dead_rise, dead_fall, periods=4, dac_late=0.0):
    """Phases of a generator whose phi2 ends 3 ns before each rising clock edge."""
    begin = np.arange(periods) * PERIOD
    p2_end = begin + PERIOD - 3e-9
    p1_start = p2_end - PERIOD + dead_rise
    p1_end = begin + PERIOD / 2 - 4e-9
    p2_start = p1_end + dead_fall
    odd = np.arange(periods) % 2 == 1
    time = grid(periods * PERIOD, np.concatenate((p1_start, p1_end, p2_start, p2_end, p2_start + dac_late)))
    write_raw(path, {"time": time, "v(p1)": pulses(time, p1_start, p1_end), "v(p2)": pulses(time, p2_start, p2_end),
                     "v(p2b1)": pulses(time, p2_start[odd] + dac_late, p2_end[odd]),
                     "v(p2b0)": pulses(time, p2_start[~odd] + dac_late, p2_end[~odd])})


def test_phase_generator_dead_times_from_written_phases(tmp_path):
    phase_raw(tmp_path / "phasegen.raw", 8e-9, 6e-9)
    found = blocks.phase_generator(tmp_path, CORNER)
    assert found["dead_rise_s"] == pytest.approx(8e-9, abs=0.3e-9)
    assert found["dead_fall_s"] == pytest.approx(6e-9, abs=0.3e-9)
    assert found["period_s"] == pytest.approx(PERIOD, abs=1e-12)
    assert found["phi1_width_s"] == pytest.approx(PERIOD / 2 - 4e-9 - 5e-9, abs=0.3e-9)
    phase_raw(tmp_path / "phasegen.raw", 8e-9, 6e-9, dac_late=10e-9)
    found = blocks.phase_generator(tmp_path, CORNER)
    assert found["dac1_width_s"] == pytest.approx(found["phi2_width_s"] - 10e-9, abs=0.3e-9)


def edges_raw(path, steps, periods=10, ramp=0.24, drift=0.0, lag=0.0):
    """x1 of the edge deck: flat in phi1, a DAC ramp of -ramp (b1) or +ramp (b0)
    on alternate periods that x1 follows lag late, a drift in V/s, and the
    given steps at each edge, keyed (edge, bit)."""
    begin = np.arange(periods) * PERIOD
    bit = np.arange(periods) % 2
    p1_start, p1_end = begin + 5e-9, begin + PERIOD / 2 - 4e-9
    dac_start, dac_end = begin + PERIOD / 2 + 4e-9, begin + PERIOD - 3e-9
    time = grid(periods * PERIOD, np.concatenate((p1_start, p1_end, dac_start, dac_end)))
    x1 = drift * time
    for k in range(periods):
        sign = -1 if bit[k] else 1
        x1 += sign * ramp * np.clip((time - lag - dac_start[k]) / (dac_end[k] - dac_start[k]), 0, 1)
        x1 += steps["fall", bit[k]] * (time >= dac_start[k])
        if k:
            x1 += steps["rise", bit[k - 1]] * (time >= p1_start[k])
    write_raw(path, {"time": time, "x1": x1, "v(p1)": pulses(time, p1_start, p1_end),
                     "v(p2b1)": pulses(time, dac_start[bit == 1], dac_end[bit == 1]),
                     "v(p2b0)": pulses(time, dac_start[bit == 0], dac_end[bit == 0])})
    return blocks.read_raw(path)


def test_edge_steps_by_edge_and_bit(tmp_path):
    steps = {("rise", 1): 3e-3, ("rise", 0): -1e-3, ("fall", 1): 0.5e-3, ("fall", 0): -2e-3}
    vectors = edges_raw(tmp_path / "edges.raw", steps, drift=50.0)
    found = blocks.edge_steps(vectors, CORNER["vdd"], skip=PERIOD, lag=0.0)
    for (edge, bit), value in steps.items():
        assert found[f"inject_{edge}_b{bit}_v"] == pytest.approx(value, abs=20e-6), (edge, bit)


def test_edge_steps_take_out_opamp1_lag(tmp_path):
    # A ramp of 0.24 V over 4.9 us that x1 follows 0.3 us late moves the lines by 14.8 mV
    steps = {("rise", 1): 1e-3, ("rise", 0): 0.0, ("fall", 1): 0.0, ("fall", 0): -0.5e-3}
    vectors = edges_raw(tmp_path / "edges.raw", steps, lag=0.3e-6)
    found = blocks.edge_steps(vectors, CORNER["vdd"], skip=PERIOD, lag=0.3e-6)
    for (edge, bit), value in steps.items():
        assert found[f"inject_{edge}_b{bit}_v"] == pytest.approx(value, abs=20e-6), (edge, bit)
    found = blocks.edge_steps(vectors, CORNER["vdd"], skip=PERIOD, lag=0.0)
    assert found["inject_fall_b1_v"] == pytest.approx(0.24 * 0.3e-6 / (PERIOD / 2 - 7e-9), rel=0.01)


def test_edge_steps_need_three_of_each(tmp_path):
    steps = {("rise", 1): 3e-3, ("rise", 0): -1e-3, ("fall", 1): 0.5e-3, ("fall", 0): -2e-3}
    vectors = edges_raw(tmp_path / "edges.raw", steps, periods=6)
    with pytest.raises(blocks.BlockRunError, match="fewer than three"):
        blocks.edge_steps(vectors, CORNER["vdd"], skip=PERIOD, lag=0.0)


def test_edge_steps_refuse_a_bent_phase(tmp_path):
    steps = {("rise", 1): 0.0, ("rise", 0): 0.0, ("fall", 1): 0.0, ("fall", 0): 0.0}
    vectors = edges_raw(tmp_path / "edges.raw", steps)
    vectors["x1"] = vectors["x1"] + 0.05 * np.sin(2 * math.pi * vectors["time"] / (0.3 * PERIOD))
    with pytest.raises(blocks.BlockRunError, match="off a straight line"):
        blocks.edge_steps(vectors, CORNER["vdd"], skip=PERIOD, lag=0.0)


def test_edge_steps_refuse_a_missing_raw_file(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="no such file"):
        blocks.integrator1_edges(tmp_path, CORNER, 1e6)


def test_from_blocks_carries_the_injection():
    loop = model.from_blocks(ideal_blocks(inject_rise_b1_v=1e-3, inject_fall_b0_v=-2e-3))
    rise, fall, rise_steps, fall_steps = model.edge_steps(loop)
    assert rise == 0 and fall == model.STEPS // 2
    assert list(rise_steps) == [0.0, 1e-3]
    assert list(fall_steps) == [-2e-3, 0.0]
    assert asdict(loop)["inject_rise_b1_v"] == 1e-3
