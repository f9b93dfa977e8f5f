# ============================================================================
# rings.py                        Matched devices inside closed guard rings
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit as kits
from ..layout import MARKER_KEY

MARKER_WORDS = ("zapsampler", "matched")
KINDS = ("ptap", "ntap")
LAYERS = ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "Metal1.drawing",
          "Cont.drawing")
GDS_HEADER = b"\x00\x06\x00\x02"  # record length 6, HEADER, two-byte integer
LEF_WORDS = ("VERSION", "NAMESCASESENSITIVE", "BUSBITCHARS", "DIVIDERCHAR", "UNITS", "MACRO", "DESIGN")
CIF_WORDS = ("DS", "L", "9")


class RingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """A marked instance, its bounding box in top-cell database units."""

    cell: str
    role: str
    kind: str
    top: str
    box: db.Box
    dbu: float

    @property
    def centre(self):
        """(x, y) in um."""
        box = self.box
        return (box.left + box.right) / 2 * self.dbu, (box.bottom + box.top) / 2 * self.dbu

    def line(self, path):
        x, y = self.centre
        return (f"{path}: {self.cell} {self.role} in {self.top} at ({x:.3f}, {y:.3f}) um "
                f"is not enclosed by a closed {self.kind} ring")


def layers(kit=None):
    kit = kit or kits.default()
    return {name: kit.layer(name) for name in LAYERS}


def content(head):
    """What a file that is not a GDSII stream holds, from its first bytes."""
    if not head:
        return "nothing, the file is empty"
    if head.startswith(b"\x1f\x8b"):
        return "gzip-compressed data"
    if head.startswith(b"%SEMI-OASIS"):
        return "an OASIS stream"
    if any(byte < 0x20 and byte not in b"\t\n\r" for byte in head):
        return f"binary data beginning {head[:8].hex(' ')}"
    lines = [line.strip() for line in head.decode("utf-8", "replace").splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines:
        return "text with no statement"
    first = lines[0]
    word = first.split()[0]
    if word == "HEADER":
        form = "GDSII text"
    elif word in LEF_WORDS:
        form = "LEF or DEF text"
    elif first.startswith("(") or word in CIF_WORDS:
        form = "CIF text"
    else:
        form = "text"
    return f"{form} beginning {first[:60]!r}"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no such file {path}")

    # KLayout also reads CIF and OASIS under any name, and LEF by its name. CIF and
    # LEF drop the markers and would pass with nothing checked, so only GDSII is read.
    try:
        with path.open("rb") as stream:
            head = stream.read(256)
    except OSError as problem:
        raise RingError(f"cannot read {path}: {problem}") from None
    if not head.startswith(GDS_HEADER):
        raise RingError(f"cannot read {path} as GDS: it holds {content(head)}, "
                        f"and a GDSII stream begins with a HEADER record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise RingError(f"cannot read {path} as GDS: {problem}") from None
    return layout


def parse_marker(value, parent, child):
    """(cell, role, kind) from the marker text, or RingError naming the instance."""
    where = f"cell {parent}, instance of {child}"
    if not isinstance(value, str):
        raise RingError(f"{where}: the marker {value!r} is not text")
    text = value.rstrip("\x00 ")
    words = text.split(" ")
    if len(words) != 5 or tuple(words[:2]) != MARKER_WORDS or words[4] not in KINDS:
        raise RingError(f"{where}: the marker {text!r} is not 'zapsampler matched CELL ROLE KIND' "
                        f"with KIND one of {', '.join(KINDS)}")
    return words[2], words[3], words[4]


def marked(layout, top):
    """Every marked instance under top, array members one by one."""
    found = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        parent, child = iterator.cell().name, iterator.inst_cell().name
        try:
            value = iterator.current_inst_element().inst().property(MARKER_KEY)
        except RuntimeError as problem:
            raise RingError(f"cell {parent}, instance of {child}: the marker cannot be read: {problem}") from None
        if value is not None:
            cell, role, kind = parse_marker(value, parent, child)
            box = (iterator.trans() * iterator.inst_trans()) * iterator.inst_cell().bbox()
            if box.empty():
                raise RingError(f"cell {parent}: the marked instance of {child} draws nothing")
            found.append(Device(cell, role, kind, top.name, box, layout.dbu))
        iterator.next()
    return found


def ring_holes(layout, top, numbers):
    """The holes of the closed rings of each kind in the flattened top cell, one region per hole."""
    def drawn(name):
        index = layout.find_layer(*numbers[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    # Tap diffusion of each kind, derived as the kit's LVS does. Poly over
    # active is a gate, not a tap.
    active = drawn("Activ.drawing") - drawn("GatPoly.drawing")
    well = drawn("NWell.drawing")
    implant, block = drawn("pSD.drawing"), drawn("nSD.block")
    metal, contacts = drawn("Metal1.drawing"), drawn("Cont.drawing")
    taps = {"ptap": (active & implant) - well, "ntap": (active & well) - implant - block}
    holes = {}
    for kind, tap in taps.items():
        # Corners that only touch do not close a ring.
        rings = (tap & metal).merged(True, 0).interacting(contacts)
        holes[kind] = [db.Region(db.Polygon(list(polygon.each_point_hole(number))))
                       for polygon in rings.each() for number in range(polygon.holes())]
    return holes


def survey(path, kit=None):
    """Every marked device in the file, each with whether a closed ring of its kind encloses it."""
    numbers = layers(kit)
    layout = read(path)
    found = []
    for top in layout.top_cells():
        devices = marked(layout, top)
        if not devices:
            continue
        holes = ring_holes(layout, top, numbers)
        for device in devices:
            outline = db.Region(device.box)
            enclosed = any((outline - hole).is_empty() for hole in holes[device.kind])
            found.append((device, enclosed))
    return found


def check(path, kit=None):
    """The marked devices of one file that no closed ring of their kind encloses."""
    return [device for device, enclosed in survey(path, kit) if not enclosed]


def _count(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zapsampler.checks.rings",
                                     description="Fail every marked matched device outside a closed guard ring.")
    parser.add_argument("files", nargs="+", type=Path, help="GDS files")
    arguments = parser.parse_args(argv)
    try:
        kit = kits.default()
        layers(kit)
    except kits.KitError as problem:
        print(f"rings: {problem}", file=sys.stderr)
        return 1

    checked = offenders = errors = 0
    for path in arguments.files:
        try:
            found = survey(path, kit)
        except RingError as problem:
            print(f"{path}: {problem}", file=sys.stderr)
            errors += 1
            continue
        if not found:
            print(f"{path}: nothing was marked")
        for device, enclosed in found:
            if not enclosed:
                print(device.line(path))
                offenders += 1
        checked += len(found)

    # summary
    files = _count(len(arguments.files), "file")
    if offenders or errors:
        print(f"rings: FAIL, {offenders} of {_count(checked, 'marked device')} not enclosed, "
              f"{errors} of {files} not readable")
        return 1
    print(f"rings: pass, {_count(checked, 'marked device')} checked in {files}, each inside a closed ring of its kind")
    return 0


if __name__ == "__main__":
    sys.exit(main())
