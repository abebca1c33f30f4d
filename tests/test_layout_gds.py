from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "sr_integrator.gds"

MET5 = (72, 20)
FRONT = [(65, 20), (65, 44), (66, 20)]  # diffusion, tap, poly

# Fill block and the drawn layers it must keep off
BLOCKS = {
    "met1": ((62, 24), [(68, 20)]),
    "met2": ((105, 52), [(69, 20)]),
    "met3": ((107, 24), [(70, 20)]),
    "met4": ((112, 4), [(71, 20)]),
    "met5": ((117, 4), [(72, 20)]),
    "diff": ((22, 24), FRONT),
    "poly": ((33, 24), FRONT),
}

# Farthest that a block may stay from its own layer's shapes (um)
REACH = 1.05


def uncovered(box, polygons):
    """Area (um2) of a box (x0, y0, x1, y1) left bare by the polygons."""
    (x0, y0), (x1, y1) = box
    bare = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), polygons, "not")
    return sum(p.area() for p in bare)


def overlap(first, second):
    return sum(p.area() for p in gdstk.boolean(first, second, "and"))


def own(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def drawn(cell, layers):
    return [p for layer, datatype in layers for p in cell.get_polygons(layer=layer, datatype=datatype)]


def unblocked(box, blocks, shapes, reach):
    """Area (um2) of a box that lies farther than reach from every shape and that no block covers."""
    (x0, y0), (x1, y1) = box
    far = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), gdstk.offset(shapes, reach, join="miter"), "not")
    return sum(p.area() for p in gdstk.boolean(far, blocks, "not"))


def read_core(path):
    if not Path(path).is_file():
        raise FileNotFoundError(path)
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if "sr_integrator" not in cells:
        raise ValueError(f"no sr_integrator cell in {path}")
    return cells["sr_integrator"]


# KNOWN ANSWERS
def test_uncovered_area_of_a_half_covered_box():
    half = [gdstk.rectangle((0, 0), (5, 10))]
    assert uncovered(((0, 0), (10, 10)), half) == pytest.approx(50.0)
    assert uncovered(((0, 0), (5, 10)), half) == pytest.approx(0.0)
    assert uncovered(((0, 0), (10, 10)), []) == pytest.approx(100.0)


def test_overlap_of_known_boxes():
    assert overlap([gdstk.rectangle((0, 0), (4, 4))], [gdstk.rectangle((2, 2), (6, 6))]) == pytest.approx(4.0)
    assert overlap([gdstk.rectangle((0, 0), (1, 1))], [gdstk.rectangle((2, 2), (3, 3))]) == pytest.approx(0.0)


def test_unblocked_area_beside_a_strip():
    box = ((0, 0), (10, 10))
    strip = [gdstk.rectangle((0, 0), (2, 10))]
    assert unblocked(box, [], strip, 1.0) == pytest.approx(70.0)
    assert unblocked(box, [gdstk.rectangle((3, 0), (10, 10))], strip, 1.0) == pytest.approx(0.0)
    assert unblocked(box, [gdstk.rectangle((6.5, 0), (10, 10))], strip, 1.0) == pytest.approx(35.0)
    assert unblocked(box, [], [], 1.0) == pytest.approx(100.0)


def test_missing_or_wrong_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_core(tmp_path / "absent.gds")
    library = gdstk.Library()
    library.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(tmp_path / "other.gds"))
    with pytest.raises(ValueError, match="no sr_integrator"):
        read_core(tmp_path / "other.gds")


# THE DRAWN CORE
@pytest.fixture(scope="module")
def core():
    top = read_core(GDS)
    units = [ref for ref in top.references if ref.cell.name == "sr_integrator_cint"]
    assert len(units) == 36
    corners = [ref.bounding_box() for ref in units]
    array = ((min(c[0][0] for c in corners), min(c[0][1] for c in corners)),
             (max(c[1][0] for c in corners), max(c[1][1] for c in corners)))
    return top, array


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_fill_blocks_cover_the_core_and_keep_off_their_own_layer(core, name):
    # Magic reads a block as an obstruction that replaces devices and shields wires, so each keeps off its layer
    top, _ = core
    layer, shapes = BLOCKS[name]
    blocks = own(top, layer)
    assert blocks
    drawn_shapes = drawn(top, shapes)
    assert drawn_shapes
    assert unblocked(top.bounding_box(), blocks, drawn_shapes, REACH) == pytest.approx(0.0, abs=1e-3)
    if name != "met5":
        assert overlap(blocks, drawn_shapes) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["met5", "diff", "poly"])
def test_fill_blocks_cover_the_array(core, name):
    top, array = core
    assert uncovered(array, own(top, BLOCKS[name][0])) == pytest.approx(0.0, abs=1e-3)


def test_met5_fill_block_covers_the_core(core):
    top, _ = core
    assert uncovered(top.bounding_box(), own(top, BLOCKS["met5"][0])) == pytest.approx(0.0, abs=1e-3)


def test_met5_shield_covers_cint(core):
    top, array = core
    assert uncovered(array, own(top, MET5)) == pytest.approx(0.0, abs=1e-3)
