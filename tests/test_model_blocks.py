import cmath
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# FIGURE FILE

def test_load_good_file():
    figures = blocks.load(CASES / "blocks_good.json")
    assert set(blocks.REQUIRED) <= set(figures)
    assert figures["cint_f"] == pytest.approx(2.54567e-11)
    assert all(isinstance(value, float) for value in figures.values())


def test_load_names_the_missing_key():
    with pytest.raises(ValueError, match="cint_f is missing"):
        blocks.load(CASES / "blocks_missing.json")


def test_load_rejects_a_garbled_file():
    with pytest.raises(ValueError, match="not a readable figure file"):
        blocks.load(CASES / "blocks_garbled.json")


def test_load_names_a_nan():
    with pytest.raises(ValueError, match="noise_corner_hz is not a finite number"):
        blocks.load(CASES / "blocks_nan.json")


def test_load_names_a_negative_resistance():
    with pytest.raises(ValueError, match="r2_ohm must be positive"):
        blocks.load(CASES / "blocks_negative.json")


def test_load_takes_a_negative_offset():
    good = json.loads((CASES / "blocks_good.json").read_text())
    good["vos1_v"] = -1e-3
    good["cmp_offset_v"] = -2e-4
    assert blocks.check(good)["vos1_v"] == -1e-3


def test_load_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not a readable figure file"):
        blocks.load(tmp_path / "none.json")


def test_check_rejects_text_in_place_of_a_number():
    good = json.loads((CASES / "blocks_good.json").read_text())
    good["c1"] = "0.19"
    with pytest.raises(ValueError, match="c1 is not a finite number"):
        blocks.check(good)


# NGSPICE OUTPUT

def test_read_raw():
    vectors = blocks.read_raw(CASES / "blocks_small.raw")
    assert list(vectors) == ["time", "v(out)", "i(vsup)"]
    assert vectors["time"] == pytest.approx([0, 1e-6, 2e-6])
    assert vectors["v(out)"] == pytest.approx([0.1, 0.25, 0.4])
    assert vectors["i(vsup)"] == pytest.approx([-2e-6, -2.5e-6, -3e-6])


def test_read_raw_rejects_a_short_file(tmp_path):
    text = (CASES / "blocks_small.raw").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text[:text.rindex("4.0")])
    with pytest.raises(blocks.BlockRunError, match="numbers for 3 points"):
        blocks.read_raw(short)


def test_nodeset_lines_hold_the_last_point_of_voltages_alone():
    lines = blocks.nodeset_lines(blocks.read_raw(CASES / "blocks_small.raw"))
    assert lines == [".nodeset v(out)=0.4"]


def test_read_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "rail_margin_v = 5.9e-01\nvos = -1.5e-07\nrail_margin_v = 6.1e-01\n")
    printed = blocks.read_printed(log)
    assert printed["rail_margin_v"] == [0.59, 0.61]
    assert blocks.printed_value(printed, "vos", "run") == -1.5e-7
    with pytest.raises(blocks.BlockRunError, match="printed 2 times"):
        blocks.printed_value(printed, "rail_margin_v", "run")


def test_read_printed_rejects_an_unparsed_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain = nan(ind)x\n")
    with pytest.raises(blocks.BlockRunError, match="not a number"):
        blocks.read_printed(log)


# WAVEFORM REDUCTION

def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * math.pi * 2 * time + 0.1)
    rising = blocks.crossings(time, value, 0.5, True)
    falling = blocks.crossings(time, value, 0.5, False)
    first_rise = (math.asin(0.5) - 0.1) / (4 * math.pi)
    first_fall = (math.pi - math.asin(0.5) - 0.1) / (4 * math.pi)
    assert rising == pytest.approx([first_rise, first_rise + 0.5], abs=1e-5)
    assert falling == pytest.approx([first_fall, first_fall + 0.5], abs=1e-5)


def test_crossings_interpolate_between_points():
    assert blocks.crossings([0, 1, 2], [0, 1, 0], 0.25, True) == pytest.approx([0.25])
    assert blocks.crossings([0, 1, 2], [0, 1, 0], 0.25, False) == pytest.approx([1.75])


def test_following_pairs_each_start_with_the_next_end():
    # Pulses from 1 to 3 and 11 to 13; a fall at 0 has no rise before it, a rise at 21 no fall after it
    rises = [1.0, 11.0, 21.0]
    falls = [0.0, 3.0, 13.0]
    assert blocks.following(rises, falls) == pytest.approx([2.0, 2.0])
    # Dead time from each fall to the next rise
    assert blocks.following(falls, rises) == pytest.approx([1.0, 8.0, 8.0])


def test_capacitance_of_a_known_ramp():
    time = np.linspace(0, 30e-6, 301)
    current = np.full_like(time, 1e-7)
    current[time > 10e-6] = 2e-7
    charge = np.concatenate(([0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    voltage = 0.3 + charge / 25e-12
    assert blocks.capacitance(time, current, voltage, 3e-6, 23e-6) == pytest.approx(25e-12, rel=1e-9)
    assert blocks.capacitance(time, -current, -voltage, 3e-6, 23e-6) == pytest.approx(25e-12, rel=1e-9)
    assert blocks.capacitance(time, current, -voltage, 3e-6, 23e-6) == pytest.approx(-25e-12, rel=1e-9)


def test_plateau_takes_the_mean_and_rejects_a_ramp():
    time = np.linspace(0, 100e-6, 1001)
    value = np.where(time < 50e-6, time / 50e-6 * 1.7, 1.7 + 1e-3 * np.sin(time * 1e6))
    assert blocks.plateau(time, value, 80e-6, 100e-6, 0.01) == pytest.approx(1.7, abs=1e-3)
    with pytest.raises(blocks.BlockRunError, match="no plateau"):
        blocks.plateau(time, value, 30e-6, 60e-6, 0.01)


def test_trip_points_of_a_comparator_with_offset_and_hysteresis():
    offset, hysteresis, step = 0.4e-3, 0.2e-3, 0.05e-3
    up = -3e-3 + step * np.arange(121) + 0.01e-3
    down = up[::-1][1:]
    inputs = np.concatenate((up, down))
    decisions = []
    state = False
    for value in inputs:
        state = value > offset - hysteresis / 2 if state else value > offset + hysteresis / 2
        decisions.append(state)
    trip_up, trip_down = blocks.trip_points(inputs, decisions)
    assert trip_up == pytest.approx(offset + hysteresis / 2, abs=step / 2)
    assert trip_down == pytest.approx(offset - hysteresis / 2, abs=step / 2)
    assert trip_up - trip_down == pytest.approx(hysteresis, abs=step)


def test_trip_points_reject_inverted_decisions_and_chatter():
    inputs = np.concatenate((np.arange(-5, 6), np.arange(4, -6, -1))) * 1e-4
    inverted = inputs < 0
    with pytest.raises(blocks.BlockRunError, match="flip"):
        blocks.trip_points(inputs, inverted)
    chatter = inputs > 0
    chatter[3] = True
    with pytest.raises(blocks.BlockRunError, match="flip 3 times"):
        blocks.trip_points(inputs, chatter)


def test_fit_flicker_returns_the_floor_and_the_corner():
    frequency = np.geomspace(0.4, 250, 56)
    white, corner = blocks.fit_flicker(frequency, 2.4e-13 * (1 + 38.0 / frequency))
    assert white == pytest.approx(2.4e-13, rel=1e-9)
    assert corner == pytest.approx(38.0, rel=1e-9)


def test_fit_flicker_rejects_a_density_with_no_white_floor():
    frequency = np.geomspace(0.4, 250, 56)
    with pytest.raises(blocks.BlockRunError, match="no white floor"):
        blocks.fit_flicker(frequency, 1e-12 / frequency ** 2)


def test_dac_string_removes_the_trim_current():
    # 1.01 MOhm from 1.2 V, 0.2 uA of divider current on the same reference
    resistance, divider = 1.01e6, 0.2e-6
    dump = {"reference": 1.2, "node": 0.6, "current": 0.6 / resistance + divider}
    held = {"reference": 1.2, "node": 0.91, "current": 0.29 / resistance + divider}
    found, found_divider = blocks.dac_string(dump, held)
    assert found == pytest.approx(resistance, rel=1e-12)
    assert found_divider == pytest.approx(divider, rel=1e-9)


def test_dac_string_of_the_vrefn_side_with_voltages_negated():
    # Current flows from the virtual ground at 0.91 V into VREFN at 0, plus 0.26 uA from the trim DAC
    resistance, other = 0.99e6, 0.26e-6
    dump = {"reference": -0.0, "node": -0.6, "current": 0.6 / resistance + other}
    held = {"reference": -0.0, "node": -0.9, "current": 0.9 / resistance + other}
    assert blocks.dac_string(dump, held)[0] == pytest.approx(resistance, rel=1e-12)


def test_loop_gain_slope_of_an_integrator_loop():
    rows = [(f, 2.8e5 * 1j * 2 * math.pi * f * 1.02e6 * 25.5e-12) for f in np.geomspace(0.01, 100, 161)]
    assert blocks.loop_gain_slope(rows, 0.01, 0.1) == pytest.approx(10, rel=1e-6)
    assert cmath.phase(rows[0][1]) == pytest.approx(math.pi / 2)


# DECKS

def test_render_fills_every_field(tmp_path):
    deck = blocks.render("opamp1_pair", tmp_path, {"HEADER": "/h.spice", "NETLIST": "/n.spice", "ROOT": "/r"})
    text = deck.read_text()
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "@" not in text.replace("@m.", "")


def test_render_refuses_an_unfilled_field(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="@NODESET@"):
        blocks.render("integrator1_dc", tmp_path, {"HEADER": "/h", "NETLIST": "/n", "ROOT": "/r"})


# RUNS

def fake_ngspice(tmp_path, monkeypatch, log):
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text('#!/bin/sh\nprintf "%s\\n" "$FAKE_LOG" > "$4"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(script.parent))
    monkeypatch.setenv("FAKE_LOG", log)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    return blocks.Runner(tmp_path, tmp_path / "h", tmp_path / "n"), deck


def test_runner_reads_the_printed_figures(tmp_path, monkeypatch):
    runner, deck = fake_ngspice(tmp_path, monkeypatch, "gain = 2.5e+01\nvg_error_mv = 1.0e-02")
    assert runner.run(deck, False) == {"gain": [25.0], "vg_error_mv": [0.01]}


def test_runner_fails_on_a_transient_op_unless_allowed(tmp_path, monkeypatch):
    runner, deck = fake_ngspice(tmp_path, monkeypatch, "Note: Transient op started\ngain = 1")
    with pytest.raises(blocks.BlockRunError, match="Transient op"):
        runner.run(deck, False)
    assert runner.run(deck, True) == {"gain": [1.0]}


def test_runner_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    runner, deck = fake_ngspice(tmp_path, monkeypatch, "Error: no such vector x1p\ngain = 1")
    with pytest.raises(blocks.BlockRunError, match="no such vector"):
        runner.run(deck, True)


def test_runner_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(blocks.BlockRunError, match="did not start"):
        blocks.Runner(tmp_path, tmp_path / "h", tmp_path / "n").run(deck, False)


def test_main_prints_no_figure_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert blocks.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR" in err


def test_clipped_swing_takes_the_smaller_plateau_in_both_orders():
    time = np.linspace(0, 100e-6, 1001)
    for high, low in ((1.7, -1.6), (1.6, -1.7)):
        value = np.where(time < 50e-6, high, low)
        swing = blocks.clipped_swing(time, value, (30e-6, 40e-6), (80e-6, 90e-6), "test")
        assert swing == pytest.approx(1.6)
    with pytest.raises(blocks.BlockRunError, match="clipped at"):
        blocks.clipped_swing(time, np.full_like(time, 1.0), (30e-6, 40e-6), (80e-6, 90e-6), "test")
