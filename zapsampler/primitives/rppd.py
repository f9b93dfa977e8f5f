# ============================================================================
# rppd.py                         rppd poly resistor leaf
# ============================================================================

from dataclasses import dataclass
from typing import ClassVar

import klayout.db as db

from .. import kit as kits
from ..layout import marker
from ..leaves import Leaf, read as read_leaf
from .checks import count, fail, length, nm, on_grid, spice_length, within
from .ring import GuardRing

MAX_SEGMENTS = 32
RING_CLEAR_NM = 1000


@dataclass(frozen=True)
class Rppd:
    """An rppd of segments straight pieces in series, each w by l um with bends bends."""

    w: float
    l: float
    segments: int = 1
    bends: int = 0
    bend_space: float = 0.18
    segment_pitch: float = 0.0

    ring: ClassVar[str] = "ptap"

    def __post_init__(self):
        kit = kits.default()
        for name in ("w", "l", "bend_space", "segment_pitch"):
            value = getattr(self, name)
            length(name, value)
            on_grid(name, value)
        within("w", self.w, kit.length("rppd_minW"), kit.length("rppd_maxW"))
        within("l", self.l, kit.length("rppd_minL"), kit.length("rppd_maxL"))
        count("segments", self.segments, 1, MAX_SEGMENTS)
        count("bends", self.bends, 0, int(kit.rules["rppd_maxB"]))
        within("bend_space", self.bend_space, kit.length("rppd_minPS"), kit.length("rppd_maxPS"))
        # The PCell draws no body for an even bend count at a bend space of 0.4 um or more.
        if self.bends and self.bends % 2 == 0 and self.bend_space >= 0.4 - 1e-9:
            fail("bend_space", f"{self.bend_space:g} um with {self.bends} bends is drawn without a body; keep it under 0.4 um")
        if self.segments > 1:
            if self.bends:
                fail("bends", "a resistor of several segments is drawn straight")
            least = self.w + kit.rule("Gat_b") / 1000
            if self.segment_pitch < least - 1e-9:
                fail("segment_pitch", f"{self.segment_pitch:g} um makes segments of {self.w:g} um overlap; "
                                      f"it must be at least {least:g} um")

    @property
    def leaf(self):
        params = [("w", spice_length(self.w)), ("l", spice_length(self.l))]
        if self.bends:
            params += [("b", str(self.bends)), ("ps", spice_length(self.bend_space))]
        if self.segments > 1:
            params += [("NumberOfSegments", str(self.segments)), ("SegmentSpacing", spice_length(self.segment_pitch)),
                       ("SegmentConnection", "Serial")]
        return Leaf("rppd", tuple(params))

    @property
    def ports(self):
        return {"A": ("INOUT", "SIGNAL"), "B": ("INOUT", "SIGNAL"), "VSS": ("INOUT", "GROUND")}

    def leaves(self):
        return [self.leaf]

    def spice_lines(self, first, second, body, prefix="R"):
        nodes = [first] + [f"{prefix.lower()}_{index}" for index in range(1, self.segments)] + [second]
        size = f"w={spice_length(self.w)} l={spice_length(self.l)}"
        if self.bends:
            size += f" b={self.bends} ps={spice_length(self.bend_space)}"
        return [f"X{prefix}{index + 1} {nodes[index]} {nodes[index + 1]} {body} rppd {size} m=1" for index in range(self.segments)]

    def spice(self, name):
        return "\n".join([f".subckt {name} A B VSS", *self.spice_lines("A", "B", "VSS"), f".ends {name}"]) + "\n"

    def terminals(self, path, kit):
        """The two end pads of the leaf, left to right, in the leaf's nm."""
        layout = read_leaf(path, self.leaf.key)
        index = layout.find_layer(*kit.layer("Metal1.drawing"))
        metal = db.Region(layout.cell(self.leaf.key).begin_shapes_rec(index))
        metal.merge()
        single = nm(self.w) + 200
        pads = sorted((polygon.bbox() for polygon in metal.each() if polygon.bbox().width() <= single),
                      key=lambda box: (box.left, box.bottom))
        if len(pads) != 2:
            raise ValueError(f"leaf {self.leaf.key} has {len(pads)} end pads, not 2")
        return pads

    def draw(self, canvas, leaf_paths, name):
        path = leaf_paths[self.leaf]
        canvas.place(canvas.leaf(path, self.leaf.key), 0, 0, marker(name, "R", self.ring))
        first, second = self.terminals(path, canvas.kit)
        canvas.pin("Metal1", "A", first)
        canvas.pin("Metal1", "B", second)
        content = canvas.top.bbox()
        inner = content.enlarged(RING_CLEAR_NM, RING_CLEAR_NM)
        outer = GuardRing(inner.width() / 1000, inner.height() / 1000, "ptap").draw_at(canvas, inner.left, inner.bottom)
        canvas.pin("Metal1", "VSS", db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
