from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "sr_integrator.gds"

MET5 = (72, 20)
FILL_MET5 = (117, 4)
FILL_DIFF = (22, 24)
FILL_POLY = (33, 24)
FRONT = [(65, 20), (65, 44), (66, 20)]  # diffusion, tap, poly


def uncovered(box, polygons):
    """Area (um2) of a box (x0, y0, x1, y1) left bare by the polygons."""
    (x0, y0), (x1, y1) = box
    bare = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), polygons, "not")
    return sum(p.area() for p in bare)


def overlap(first, second):
    return sum(p.area() for p in gdstk.boolean(first, second, "and"))


def own(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


# KNOWN ANSWERS
def test_uncovered_area_of_a_half_covered_box():
    half = [gdstk.rectangle((0, 0), (5, 10))]
    assert uncovered(((0, 0), (10, 10)), half) == pytest.approx(50.0)
    assert uncovered(((0, 0), (5, 10)), half) == pytest.approx(0.0)
    assert uncovered(((0, 0), (10, 10)), []) == pytest.approx(100.0)


def test_overlap_of_known_boxes():
    assert overlap([gdstk.rectangle((0, 0), (4, 4))], [gdstk.rectangle((2, 2), (6, 6))]) == pytest.approx(4.0)
    assert overlap([gdstk.rectangle((0, 0), (1, 1))], [gdstk.rectangle((2, 2), (3, 3))]) == pytest.approx(0.0)


# THE DRAWN CORE
@pytest.fixture(scope="module")
def core():
    library = gdstk.read_gds(str(GDS))
    cells = {cell.name: cell for cell in library.cells}
    top = cells["sr_integrator"]
    units = [ref for ref in top.references if ref.cell.name == "sr_integrator_cint"]
    assert len(units) == 36
    corners = [ref.bounding_box() for ref in units]
    array = ((min(c[0][0] for c in corners), min(c[0][1] for c in corners)),
             (max(c[1][0] for c in corners), max(c[1][1] for c in corners)))
    return top, array


def test_met5_fill_block_covers_the_core(core):
    top, _ = core
    assert uncovered(top.bounding_box(), own(top, FILL_MET5)) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("layer", [FILL_DIFF, FILL_POLY])
def test_front_fill_blocks_cover_the_array_and_keep_off_devices(core, layer):
    # Magic reads these blocks as an obstruction that replaces the devices beneath
    top, array = core
    blocks = own(top, layer)
    assert uncovered(array, blocks) == pytest.approx(0.0, abs=1e-3)
    for front in FRONT:
        devices = top.get_polygons(layer=front[0], datatype=front[1])
        assert devices
        assert overlap(blocks, devices) == pytest.approx(0.0, abs=1e-6)


def test_met5_shield_covers_cint(core):
    top, array = core
    assert uncovered(array, own(top, MET5)) == pytest.approx(0.0, abs=1e-3)
