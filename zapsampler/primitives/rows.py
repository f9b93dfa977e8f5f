# ============================================================================
# rows.py                         Row of MOS units with routing tracks
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from ..layout import marker
from ..leaves import read as read_leaf
from .ring import RING_WIDTH_NM, GuardRing

UNIT_GAP_NM = 420       # active to active between units
TRACK_WIDTH_NM = 260    # Metal2 routing track
TRACK_PITCH_NM = 500
TRACK_CLEAR_NM = 300    # device metal to the nearest track
STRAP_CLEAR_NM = 500    # last unit to the first side strap
STRAP_PITCH_NM = 600
RING_CLEAR_NM = 1000    # row contents to the inside of the ring


@dataclass(frozen=True)
class Slot:
    role: str
    drain: str
    gate: str
    source: str
    matched: bool = True


@dataclass(frozen=True)
class LeafShape:
    """Where the PCell put its active, source/drain strips and gates, in nm."""

    active: db.Box
    strips: tuple
    gates: tuple
    metal_top: int
    wells: tuple  # (layer name, box) of implants and wells, to be joined across a row

    @classmethod
    def read(cls, path, key, kit):
        layout = read_leaf(path, key)
        cell = layout.cell(key)

        def boxes(name):
            number, datatype = kit.layer(name)
            index = layout.find_layer(number, datatype)
            if index is None:
                return []
            region = db.Region(cell.begin_shapes_rec(index))
            region.merge()
            return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

        active = boxes("Activ.drawing")
        strips = boxes("Metal1.drawing")
        gates = boxes("GatPoly.drawing")
        if not active or len(strips) < 2 or not gates:
            raise ValueError(f"leaf {key} lacks active, strips or gates")
        whole = active[0]
        for box in active[1:]:
            whole += box
        wells = []
        for name in ("pSD.drawing", "NWell.drawing"):
            found = boxes(name)
            if found:
                union = found[0]
                for box in found[1:]:
                    union += box
                wells.append((name, union))
        return cls(whole, tuple(strips), tuple(gates), max(strip.top for strip in strips), tuple(wells))


def draw_row(canvas, unit, slots, leaf_path, rail, cell_name, with_ring=True):
    """Place the slots left to right, wire them on Metal2 tracks and ring them. Returns {net: (metal, pin box)}."""
    kit = canvas.kit
    shape = LeafShape.read(leaf_path, unit.leaf.key, kit)
    leaf = canvas.leaf(leaf_path, unit.leaf.key)
    pitch = shape.active.width() + UNIT_GAP_NM

    bottom_nets = _unique([slot.source for slot in slots] + [slot.drain for slot in slots], first=rail)
    top_nets = _unique([slot.gate for slot in slots], last=rail)
    both = [net for net in bottom_nets if net in top_nets and net != rail]

    contact, contact_space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    contact_y0 = max(shape.active.top + kit.rule("Cnt_e"), shape.metal_top + kit.rule("M1_b"))
    pad_top = contact_y0 + contact
    bottom_track = {net: -TRACK_CLEAR_NM - TRACK_WIDTH_NM - index * TRACK_PITCH_NM for index, net in enumerate(bottom_nets)}
    top_track = {net: pad_top + TRACK_CLEAR_NM + index * TRACK_PITCH_NM for index, net in enumerate(top_nets)}

    # units
    for index, slot in enumerate(slots):
        x = index * pitch - shape.active.left
        mark = marker(cell_name, slot.role, unit.ring) if slot.matched else None
        canvas.place(leaf, x, 0, mark)

        for number, strip in enumerate(shape.strips):
            net = slot.source if number % 2 == 0 else slot.drain
            centre = x + strip.center().x
            track = bottom_track[net]
            lower, _ = canvas.via("Metal1", centre, track + TRACK_WIDTH_NM // 2)
            canvas.box("Metal1", x + strip.left, lower.bottom, x + strip.right, strip.bottom)

        first, last = shape.gates[0], shape.gates[-1]
        bar_left, bar_right = x + first.left, x + last.right
        middle = (bar_left + bar_right) // 2
        half = max((bar_right - bar_left) // 2, contact // 2 + kit.rule("Cnt_d"))
        enclosure = kit.rule("Cnt_d")
        bar = db.Box(middle - half, contact_y0 - enclosure, middle + half, pad_top + enclosure)
        canvas.box("GatPoly", bar.left, bar.bottom, bar.right, bar.top)
        for gate in shape.gates:
            if gate.top < bar.bottom:
                canvas.box("GatPoly", x + gate.left, gate.top, x + gate.right, bar.bottom)
        contacts = db.Box(bar.left, contact_y0, bar.right, pad_top)
        canvas.cuts("Cont", contacts, contact, contact_space, enclosure, 0)
        end = kit.rule("M1_c1")
        canvas.box("Metal1", bar.left + enclosure - end, contact_y0, bar.right - enclosure + end, pad_top)
        track = top_track[slot.gate]
        lower, _ = canvas.via("Metal1", middle, track + TRACK_WIDTH_NM // 2)
        canvas.box("Metal1", middle - contact // 2, contact_y0, middle + contact // 2, lower.top)

    row_left = 0
    row_right = (len(slots) - 1) * pitch + shape.active.width()
    last_x = (len(slots) - 1) * pitch - shape.active.left
    for name, box in shape.wells:
        canvas.box(name, box.left - shape.active.left, box.bottom, last_x + box.right, box.top)

    # side straps join a net's bottom and top tracks
    strap_x = {net: row_right + STRAP_CLEAR_NM + index * STRAP_PITCH_NM for index, net in enumerate(both)}
    for net, x in strap_x.items():
        low, _ = canvas.via("Metal1", x, bottom_track[net] + TRACK_WIDTH_NM // 2)
        high, _ = canvas.via("Metal1", x, top_track[net] + TRACK_WIDTH_NM // 2)
        canvas.box("Metal1", x - contact // 2, low.bottom, x + contact // 2, high.top)

    track_left = row_left - TRACK_CLEAR_NM
    track_right = max([row_right + TRACK_CLEAR_NM] + [x + TRACK_CLEAR_NM for x in strap_x.values()])
    content = canvas.top.bbox()
    content = db.Box(min(content.left, track_left), content.bottom, max(content.right, track_right), content.top)
    inner = content.enlarged(RING_CLEAR_NM, RING_CLEAR_NM)

    pins = {}
    tracks = [(net, y) for net, y in bottom_track.items()] + [(net, y) for net, y in top_track.items()]
    for net, y in tracks:
        if net == rail and with_ring:
            box = canvas.box("Metal2", inner.left - RING_WIDTH_NM, y, inner.right + RING_WIDTH_NM, y + TRACK_WIDTH_NM)
            for x in (inner.left - RING_WIDTH_NM // 2, inner.right + RING_WIDTH_NM // 2):
                canvas.via("Metal1", x, y + TRACK_WIDTH_NM // 2)
        else:
            box = canvas.box("Metal2", track_left, y, track_right, y + TRACK_WIDTH_NM)
            if net not in pins:
                pins[net] = ("Metal2", box)

    if with_ring:
        ring = GuardRing(inner.width() / 1000, inner.height() / 1000, unit.ring)
        outer = ring.draw_at(canvas, inner.left, inner.bottom)
        pins[rail] = ("Metal1", db.Box(outer.left, outer.bottom, outer.right, outer.bottom + RING_WIDTH_NM))
    if unit.ring == "ntap":
        well = kit.rule("NW_c")
        box = canvas.top.bbox() if not with_ring else inner
        canvas.box("NWell", box.left - well, box.bottom - well, box.right + well, box.top + well)

    for net, (metal, box) in pins.items():
        canvas.pin(metal, net, box)
    return pins


def _unique(nets, first=None, last=None):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    if first in seen:
        seen.remove(first)
        seen.insert(0, first)
    if last in seen:
        seen.remove(last)
        seen.append(last)
    return seen
