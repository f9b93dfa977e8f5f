# ============================================================================
# cases.py                        Ring check inputs, drawn into a folder
# ============================================================================

import gzip
import random
import shutil
from pathlib import Path

import gdstk
import klayout.db as db

from zapsampler import cells
from zapsampler.build import build_cell
from zapsampler.layout import MARKER_KEY, Canvas, marker
from zapsampler.primitives.checks import nm
from zapsampler.primitives.mos import Nmos, Pmos
from zapsampler.primitives.ring import RING_WIDTH_NM, GuardRing
from zapsampler.primitives.rows import draw_row

NMOS = Nmos(1.0, 0.5, 2)
PMOS = Pmos(2.0, 1.0, 2)
HOLE_UM = 6.0
SPACING_NM = nm(HOLE_UM) + 2 * RING_WIDTH_NM + 2000  # centre to centre of two units


def pair(folder, leaf_paths, ringed=True):
    """The catalogue's pair_s built by the library, or drawn with the same markers and no ring."""
    name = "pair_s"
    primitive = cells.primitives()[name]
    if ringed:
        build_cell(name, primitive, leaf_paths, Path(folder))
        return Path(folder) / "gds" / f"{name}.gds"
    canvas = Canvas(name)
    draw_row(canvas, primitive.unit, primitive.slots(), leaf_paths[primitive.unit.leaf], primitive.rail, name,
             with_ring=False)
    canvas.finish()
    return canvas.write(Path(folder) / f"{name}_bare.gds")


def _unit(canvas, leaf_paths, device, centre, mark):
    """The device's leaf with its bounding box centred on centre."""
    leaf = canvas.leaf(leaf_paths[device.leaf], device.leaf.key)
    middle = leaf.bbox().center()
    return canvas.place(leaf, centre.x - middle.x, centre.y - middle.y, mark)


def _ring(canvas, kind, centre):
    """A ring of the kind with its hole centred on centre. Returns the hole."""
    side = nm(HOLE_UM)
    hole = db.Box(centre.x - side // 2, centre.y - side // 2, centre.x + side // 2, centre.y + side // 2)
    GuardRing(HOLE_UM, HOLE_UM, kind).draw_at(canvas, hole.left, hole.bottom)
    return hole


def ringed_unit(folder, leaf_paths, device, kind):
    """The device, marked for the ring it needs, inside a ring of the kind given."""
    name = f"{device.pcell}_in_{kind}"
    canvas = Canvas(name)
    _unit(canvas, leaf_paths, device, db.Point(0, 0), marker(name, "A", device.ring))
    _ring(canvas, kind, db.Point(0, 0))
    return canvas.write(Path(folder) / f"{name}.gds")


def gap_ring(folder, leaf_paths, closed):
    """A ptap ring cut one contact pitch open on its right side, or with the cut piece drawn back."""
    name = "gap_ring"
    canvas = Canvas(name)
    centre = db.Point(0, 0)
    _unit(canvas, leaf_paths, NMOS, centre, marker(name, "A", "ptap"))
    hole = _ring(canvas, "ptap", centre)
    side = db.Region(db.Box(hole.right, hole.bottom, hole.right + RING_WIDTH_NM, hole.top))
    contacts = (canvas.shapes("Cont") & side).each()
    middle = min(contacts, key=lambda contact: abs(contact.bbox().center().y - centre.y)).bbox().center()
    pitch = canvas.rule("Cnt_a") + canvas.rule("Cnt_b")
    gap = db.Region(db.Box(hole.right, middle.y - pitch // 2, hole.right + RING_WIDTH_NM, middle.y + pitch // 2))
    # cut, then drawn back if closed
    for layer in ("Activ", "Metal1", "Cont"):
        shapes = canvas.top.shapes(canvas.layer(layer))
        drawn = db.Region(shapes)
        shapes.clear()
        shapes.insert(drawn - gap)
        if closed:
            shapes.insert(drawn & gap)
    return canvas.write(Path(folder) / f"{name}_{'closed' if closed else 'open'}.gds")


def contactless_ring(folder, leaf_paths):
    """A marked unit in a ptap ring whose contacts are all taken out."""
    name = "contactless_ring"
    canvas = Canvas(name)
    _unit(canvas, leaf_paths, NMOS, db.Point(0, 0), marker(name, "A", "ptap"))
    _ring(canvas, "ptap", db.Point(0, 0))
    canvas.top.shapes(canvas.layer("Cont")).clear()
    return canvas.write(Path(folder) / f"{name}.gds")


def two_units(folder, leaf_paths, ringed_left):
    """Two marked units SPACING_NM apart, RINGED in a ptap ring and BARE in none."""
    name = "two_units"
    canvas = Canvas(name)
    left, right = db.Point(0, 0), db.Point(SPACING_NM, 0)
    ringed, bare = (left, right) if ringed_left else (right, left)
    _unit(canvas, leaf_paths, NMOS, ringed, marker(name, "RINGED", "ptap"))
    _unit(canvas, leaf_paths, NMOS, bare, marker(name, "BARE", "ptap"))
    _ring(canvas, "ptap", ringed)
    return canvas.write(Path(folder) / f"{name}_{'left' if ringed_left else 'right'}.gds")


def straddling(folder, leaf_paths):
    """A marked unit centred on the right inner edge of a closed ptap ring."""
    name = "straddling"
    canvas = Canvas(name)
    hole = _ring(canvas, "ptap", db.Point(0, 0))
    _unit(canvas, leaf_paths, NMOS, db.Point(hole.right, 0), marker(name, "A", "ptap"))
    return canvas.write(Path(folder) / f"{name}.gds")


def covered_side(folder, leaf_paths, kind, layer, reach, lower_half=False):
    """A marked unit in a ring of the kind with a neighbour's layer box over its right side.

    reach is how far the box enters the side from the ring's outer edge, in nm. RING_WIDTH_NM
    covers the side's full width and a negative reach leaves a gap. With lower_half the box
    stops at the middle of the side, as the corner of a neighbour's well would.
    """
    name = "covered_side"
    canvas = Canvas(name)
    device = NMOS if kind == "ptap" else PMOS
    _unit(canvas, leaf_paths, device, db.Point(0, 0), marker(name, "A", kind))
    hole = _ring(canvas, kind, db.Point(0, 0))
    outer = hole.enlarged(RING_WIDTH_NM, RING_WIDTH_NM)
    top = 0 if lower_half else outer.top + 2000
    canvas.box(layer, outer.right - reach, outer.bottom - 2000, outer.right + 4000, top)
    label = f"{kind}_{layer.replace('.', '_')}_{reach}{'_lower' if lower_half else ''}"
    return canvas.write(Path(folder) / f"{name}_{label}.gds")


def bared_side(folder, leaf_paths, reach):
    """A marked unit in an ntap ring whose own well is cut back reach nm into the right side."""
    name = "bared_side"
    canvas = Canvas(name)
    _unit(canvas, leaf_paths, PMOS, db.Point(0, 0), marker(name, "A", "ntap"))
    hole = _ring(canvas, "ntap", db.Point(0, 0))
    outer = hole.enlarged(RING_WIDTH_NM, RING_WIDTH_NM)
    cut = db.Region(db.Box(outer.right - reach, outer.bottom - 2000, outer.right + 4000, outer.top + 2000))
    shapes = canvas.top.shapes(canvas.layer("NWell"))
    well = db.Region(shapes)
    shapes.clear()
    shapes.insert(well - cut)
    return canvas.write(Path(folder) / f"{name}_{reach}.gds")


def other_format(folder, leaf_paths, form, suffix):
    """The ringed pair_s written as LEF, CIF, OASIS, GDSII text or gzip, under the suffix given."""
    built = pair(folder, leaf_paths)
    path = Path(folder) / f"pair_s_{form.lower()}{suffix}"
    if form == "LEF":
        shutil.copyfile(Path(folder) / "lef" / "pair_s.lef", path)
    elif form == "gzip":
        path.write_bytes(gzip.compress(built.read_bytes(), mtime=0))
    else:
        layout = db.Layout()
        layout.read(str(built))
        options = db.SaveLayoutOptions()
        options.format = form
        layout.write(str(path), options)
    return path


def bad_marker(folder, leaf_paths, text):
    """A unit inside a closed ptap ring, carrying the marker text given."""
    name = "bad_marker"
    canvas = Canvas(name)
    _unit(canvas, leaf_paths, NMOS, db.Point(0, 0), text)
    _ring(canvas, "ptap", db.Point(0, 0))
    return canvas.write(Path(folder) / f"{name}.gds")


def undecodable_marker(folder):
    """A marker whose bytes are not UTF-8, written by gdstk since klayout.db writes only text."""
    library = gdstk.Library()
    leaf = library.new_cell("unit")
    leaf.add(gdstk.rectangle((0, 0), (1, 1)))
    reference = gdstk.Reference(leaf)
    reference.set_gds_property(MARKER_KEY, b"zapsampler matched top A \xff\xfe\xfd\xfc")
    library.new_cell("top").add(reference)
    path = Path(folder) / "undecodable_marker.gds"
    library.write_gds(str(path))
    return path


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(bytes(random.Random(13).getrandbits(8) for _ in range(4096)))
    return path


def garbled_after_header(folder):
    """A genuine HEADER record followed by the garbled bytes."""
    path = garbled(folder)
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + path.read_bytes())
    return path.rename(path.with_name("garbled_after_header.gds"))


def truncated(folder):
    """A good ring cell cut off halfway through its stream."""
    canvas = Canvas("truncated")
    _ring(canvas, "ptap", db.Point(0, 0))
    path = canvas.write(Path(folder) / "truncated.gds")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path
