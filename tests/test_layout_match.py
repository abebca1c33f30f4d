import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import layout_match as match  # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout"
EXT = ROOT / "build" / "layout" / "flat.ext"
NETLIST = ROOT / "build" / "extracted" / "sr_integrator.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def offsets(path):
    devices = match.read_devices(path)
    diodes, units = match.mirror_groups(match.select(devices, PFET, **match.TRIM_UNIT))
    return {
        "cint": match.centroid_offset(*match.capacitor_sides(match.select(devices, MIM, **match.CINT))),
        "pair": match.centroid_offset(*match.gate_sides(match.select(devices, PFET, **match.PAIR))),
        "rin": match.centroid_offset(*match.resistor_chains(
            match.select(devices, match.RESISTOR, **match.RIN), ("inp", "inn"))),
        "rdac": match.centroid_offset(*match.resistor_chains(
            match.select(devices, match.RESISTOR, **match.RDAC), ("vrefp", "vrefn"))),
        "trim": max(match.centroid_offset(diodes, group) for group in units if len(group) > 1),
    }


# KNOWN ANSWERS: CENTROIDS
def test_matched_case_has_coincident_centroids():
    for name, offset in offsets(CASES / "matched.ext").items():
        assert offset == pytest.approx(0.0, abs=1e-9), name


def test_skewed_case_gives_known_offsets():
    # Magic's unit is 0.005 um in these files, so 2000 units are 10 um
    assert offsets(CASES / "skewed.ext") == pytest.approx(
        {"cint": 10.0, "pair": 20.0, "rin": 10.0, "rdac": 10.0, "trim": 10.0})


def test_dummies_and_other_devices_are_left_out():
    devices = match.read_devices(CASES / "matched.ext")
    sides = match.capacitor_sides(match.select(devices, MIM, **match.CINT))
    assert sorted(len(side) for side in sides) == [2, 2]
    fingers = match.gate_sides(match.select(devices, PFET, **match.PAIR))
    assert sorted(len(side) for side in fingers) == [2, 2]
    diodes, units = match.mirror_groups(match.select(devices, PFET, **match.TRIM_UNIT))
    assert len(diodes) == 2 and sorted(len(group) for group in units) == [1, 2]


def test_unequal_sides_fail():
    devices = match.read_devices(CASES / "matched.ext")
    units = match.select(devices, MIM, **match.CINT)
    doubled = units + [units[0]]
    with pytest.raises(ValueError, match="units against"):
        match.capacitor_sides(doubled)


def test_missing_or_garbled_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        match.read_devices(tmp_path / "absent.ext")
    with pytest.raises(ValueError, match="scale"):
        match.read_devices(CASES / "noscale.ext")
    broken = tmp_path / "broken.ext"
    broken.write_text("scale 1000 1 500000\ndevice msubckt x 0 0 1\n")
    with pytest.raises(ValueError):
        match.read_devices(broken)


# KNOWN ANSWERS: CAPACITANCE
def test_capacitance_sums_both_orders_and_skips_devices():
    pairs = match.read_capacitors(CASES / "parasitics.spice")
    assert match.coupling(pairs, "vgp", "p1") == pytest.approx(0.5e-15)
    assert match.total(pairs, "vgp") == pytest.approx(100.5e-15)
    assert match.total(pairs, "vgn") == pytest.approx(99.7e-15)
    assert match.imbalance(pairs, "vgp", "vgn") == pytest.approx(0.8 / 100.1)
    assert match.imbalance(pairs, "vgn", "vgp") == pytest.approx(0.8 / 100.1)


def test_worst_coupling_in_both_orders():
    pairs = match.read_capacitors(CASES / "parasitics.spice")
    assert match.worst_coupling(pairs, ("p1", "p2b"), ("vgp", "vgn")) == pytest.approx((0.7e-15, "p2b", "vgn"))
    assert match.worst_coupling(pairs, ("p2b", "p1"), ("vgn", "vgp")) == pytest.approx((0.7e-15, "p2b", "vgn"))


def test_figures_of_the_small_case():
    result = match.figures(CASES / "matched.ext", CASES / "parasitics.spice")
    assert result["vg_imbalance_pct"] == pytest.approx(80 / 100.1)
    assert result["phase_to_vg_ff"] == pytest.approx(0.7)
    assert result["dac_to_x1_ff"] == pytest.approx(0.3)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        match.read_capacitors(tmp_path / "absent.spice")
    with pytest.raises(ValueError, match="unreadable value"):
        match.read_capacitors(CASES / "garbled.spice")
    with pytest.raises(ValueError, match="no capacitors"):
        match.read_capacitors(CASES / "nocaps.spice")
    pairs = match.read_capacitors(CASES / "parasitics.spice")
    with pytest.raises(ValueError, match="no capacitance"):
        match.total(pairs, "x9")


# THE DRAWN CORE
# make test builds both extractions first, and a missing one fails here
@pytest.fixture(scope="module")
def drawn():
    return match.figures(EXT, NETLIST)


@pytest.mark.parametrize("name", ["cint_offset_um", "pair_offset_um", "rin_offset_um", "rdac_offset_um",
                                  "trim_offset_um"])
def test_drawn_centroids_coincide(drawn, name):
    assert drawn[name] < 0.01


def test_drawn_virtual_grounds_balance(drawn):
    assert drawn["vg_imbalance_pct"] <= 1.0


def test_drawn_phase_lines_keep_off_the_virtual_grounds(drawn):
    assert drawn["phase_to_vg_ff"] <= 1.0


def test_drawn_dac_nodes_couple_to_both_outputs_alike(drawn):
    assert drawn["dac_to_x1_ff"] <= 0.5


def test_drawn_shield_is_grounded():
    # A floating plate over Cint would be a net of its own, coupled to both virtual grounds
    pairs = match.read_capacitors(NETLIST)
    for net, own in (("vgp", "x1n"), ("vgn", "x1p")):
        large = {other for (first, second), c in pairs.items() if net in (first, second) and c > 100e-15
                 for other in (first, second) if other != net}
        assert large <= {"vss", own}, net
