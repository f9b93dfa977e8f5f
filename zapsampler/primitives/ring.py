# ============================================================================
# ring.py                         Guard ring of substrate or well contacts
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from ..layout import snap
from .checks import fail, length, nm, on_grid, within

KINDS = {"ptap": "VSS", "ntap": "VDD"}
RING_WIDTH_NM = 360  # one contact row with 100 nm of active and metal round it
MIN_SIDE_UM = 1.0
MAX_SIDE_UM = 500.0
CONTENT_CLEAR_NM = 1000


@dataclass(frozen=True)
class GuardRing:
    """A closed ring round an inner box of width by height um, with an optional device centred in it."""

    width: float
    height: float
    kind: str = "ptap"
    content: object = None

    def __post_init__(self):
        if self.kind not in KINDS:
            fail("kind", f"{self.kind!r} is not one of {', '.join(KINDS)}")
        for name in ("width", "height"):
            value = getattr(self, name)
            length(name, value)
            within(name, value, MIN_SIDE_UM, MAX_SIDE_UM)
            on_grid(name, value)
        if self.content is not None:
            ring = getattr(self.content, "ring", None)
            if ring is None or not hasattr(self.content, "leaf"):
                fail("content", f"{self.content!r} is not an Nmos or Pmos")
            if ring != self.kind:
                fail("kind", f"a {self.content.pcell} needs a {ring} ring, not {self.kind}")

    @property
    def net(self):
        return KINDS[self.kind]

    @property
    def ports(self):
        supply = {self.net: ("INOUT", "GROUND" if self.kind == "ptap" else "POWER")}
        return {**(self.content.ports if self.content is not None else {}), **supply}

    def leaves(self):
        return [self.content.leaf] if self.content is not None else []

    def spice(self, name):
        if self.content is None:
            return f".subckt {name} {self.net}\n.ends {name}\n"
        line = self.content.spice_line("M1", "D", "G", "S", self.net)
        return f".subckt {name} D G S {self.net}\n{line}\n.ends {name}\n"

    def draw_at(self, canvas, x0=0, y0=0):
        """Draw round the inner box whose lower left is (x0, y0). Returns the ring's outer box."""
        kit = canvas.kit
        width = RING_WIDTH_NM
        inner = db.Box(x0, y0, x0 + nm(self.width), y0 + nm(self.height))
        outer = inner.enlarged(width, width)
        ring = db.Region(outer) - db.Region(inner)
        canvas.region("Activ", ring)
        canvas.region("Metal1", ring)

        size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
        enclosure = (width - size) // 2
        sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top),
                 db.Box(outer.left, inner.bottom + space, inner.left, inner.top - space),
                 db.Box(inner.right, inner.bottom + space, outer.right, inner.top - space)]
        for side in sides:
            canvas.cuts("Cont", side, size, space, enclosure)

        if self.kind == "ptap":
            implant = kit.rule("pSD_c1")
            canvas.region("pSD", db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant)))
        else:
            well = kit.rule("NW_c")
            canvas.box("NWell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
        return outer

    def draw(self, canvas, leaf_paths, name):
        x0 = y0 = 0
        if self.content is not None:
            self.content.draw(canvas, leaf_paths, name)
            content = canvas.top.bbox()
            needed = content.enlarged(CONTENT_CLEAR_NM, CONTENT_CLEAR_NM)
            if needed.width() > nm(self.width):
                fail("width", f"{self.width:g} um is too narrow for the content, which needs {needed.width() / 1000:g} um")
            if needed.height() > nm(self.height):
                fail("height", f"{self.height:g} um is too low for the content, which needs {needed.height() / 1000:g} um")
            centre = content.center()
            x0, y0 = snap(centre.x - nm(self.width) // 2), snap(centre.y - nm(self.height) // 2)
        outer = self.draw_at(canvas, x0, y0)
        canvas.pin("Metal1", self.net, db.Box(outer.left, outer.bottom, outer.right, outer.bottom + RING_WIDTH_NM))
