# ============================================================================
# test_layout.py                  Drawn views: GDS, markers, LEF, leaves
# ============================================================================

import gdstk
import klayout.db as db
import pytest

from zapsampler import cells, leaves, lef
from zapsampler.build import build_cell
from zapsampler.layout import MARKER_KEY, Canvas
from zapsampler.primitives.mos import Nmos
from zapsampler.primitives.ring import GuardRing


@pytest.fixture(scope="module")
def built(tmp_path_factory, leaf_paths):
    out = tmp_path_factory.mktemp("build")
    for name, primitive in cells.primitives().items():
        build_cell(name, primitive, leaf_paths, out)
    return out


def marks(path, name):
    """Marker texts of the references in the top cell, read by a second GDS reader."""
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == name)
    found = []
    for reference in top.references:
        value = reference.get_gds_property(MARKER_KEY)
        if value is not None:
            found.append(value.rstrip("\x00 "))  # GDS pads odd-length strings
    return found


@pytest.mark.parametrize("name, roles", [("mirror_s", {"REF": 1, "OUT": 1}), ("mirror_m", {"REF": 1, "OUT": 2}),
                                         ("mirror_l", {"REF": 1, "OUT": 2}), ("pair_s", {"A": 2, "B": 2}),
                                         ("pair_m", {"A": 2, "B": 2}), ("pair_l", {"A": 4, "B": 4}),
                                         ("caparray_s", {"C1": 2, "C2": 2}), ("caparray_l", {"C1": 20, "C2": 20}),
                                         ("rppd_m", {"R": 1})])
def test_every_matched_unit_is_marked(built, name, roles):
    found = marks(built / "gds" / f"{name}.gds", name)
    ring = cells.primitives()[name].ring
    for role, copies in roles.items():
        assert found.count(f"zapsampler matched {name} {role} {ring}") == copies
    assert len(found) == sum(roles.values())


def test_rings_mark_nothing(built):
    for name in ("ring_s", "ring_m", "ring_l"):
        assert marks(built / "gds" / f"{name}.gds", name) == []


@pytest.mark.parametrize("name", sorted(cells.primitives()))
def test_lef_matches_the_drawn_cell(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    box = layout.cell(name).dbbox()
    text = (built / "lef" / f"{name}.lef").read_text()
    assert f"SIZE {box.width():.3f} BY {box.height():.3f} ;" in text
    for net in cells.primitives()[name].ports:
        assert f"  PIN {net}\n" in text and f"  END {net}\n" in text


def _ring_canvas():
    canvas = Canvas("ring_alone")
    GuardRing(2.0, 2.0, "ptap").draw(canvas, {}, "ring_alone")
    return canvas


def test_lef_needs_the_origin():
    canvas = _ring_canvas()
    with pytest.raises(ValueError, match="must start at the origin"):
        lef.write(canvas, {"VSS": ("INOUT", "GROUND")})


def test_lef_ports_must_match_labels():
    canvas = _ring_canvas()
    canvas.finish()
    with pytest.raises(ValueError, match="differ"):
        lef.write(canvas, {"VDD": ("INOUT", "POWER")})
    text = lef.write(canvas, {"VSS": ("INOUT", "GROUND")})
    assert "SIZE 2.780 BY 2.780 ;" in text and "USE GROUND ;" in text


def test_label_off_metal_fails():
    canvas = _ring_canvas()
    canvas.finish()
    canvas.top.shapes(canvas.layer("Metal2.text")).insert(db.Text("X", 100, 100))
    with pytest.raises(ValueError, match="label X is on no Metal2"):
        lef.write(canvas, {"VSS": ("INOUT", "GROUND"), "X": ("INOUT", "SIGNAL")})


def test_content_too_large_for_its_ring(leaf_paths, tmp_path):
    device = Nmos(1.0, 0.13, 1)
    paths = leaves.make([device.leaf], tmp_path)
    with pytest.raises(ValueError, match="^width: "):
        GuardRing(1.0, 9.0, "ptap", device).draw(Canvas("small"), paths, "small")
    with pytest.raises(ValueError, match="^height: "):
        GuardRing(9.0, 1.0, "ptap", device).draw(Canvas("low"), paths, "low")


def test_leaf_cache_is_keyed_by_parameters(tmp_path):
    first, second = Nmos(1.0, 0.13, 1).leaf, Nmos(1.0, 0.13, 2).leaf
    assert first.key != second.key
    made = leaves.make([first, second, first], tmp_path)
    assert len(made) == 2
    stamp = made[first].stat().st_mtime_ns
    again = leaves.make([first], tmp_path)
    assert again[first].stat().st_mtime_ns == stamp


def test_unknown_pcell_fails(tmp_path):
    with pytest.raises(leaves.LeafError, match="nopcell"):
        leaves.make([leaves.Leaf("nopcell", (("w", "1u"),))], tmp_path)
