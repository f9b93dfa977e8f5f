# ============================================================================
# pair.py                         Common-centroid matched pair
# ============================================================================

from dataclasses import dataclass

from .checks import count, fail
from .mos import Mos
from .rows import Slot, draw_row

MAX_UNITS = 16
MAX_DUMMIES = 4


@dataclass(frozen=True)
class MatchedPair:
    """Two devices of `units` unit devices each, placed ABBA, with dummies at both ends."""

    unit: Mos
    units: int = 2
    dummies: int = 1

    def __post_init__(self):
        if not isinstance(self.unit, Mos):
            fail("unit", f"{self.unit!r} is not an Nmos or Pmos")
        if self.unit.multiplier != 1:
            fail("unit", "a unit has multiplier 1; units sets the copies")
        count("units", self.units, 2, MAX_UNITS)
        if self.units % 2:
            fail("units", f"{self.units} units a side cannot share one centroid; use an even number")
        count("dummies", self.dummies, 1, MAX_DUMMIES)

    @property
    def rail(self):
        return self.unit.rail

    @property
    def ring(self):
        return self.unit.ring

    @property
    def ports(self):
        supply = "GROUND" if self.rail == "VSS" else "POWER"
        signals = {net: ("INOUT", "SIGNAL") for net in ("DA", "DB", "GA", "GB", "S")}
        return {**signals, self.rail: ("INOUT", supply)}

    def pattern(self):
        return "ABBA" * (self.units // 2)

    def slots(self):
        dummy = Slot("DUMMY", self.rail, self.rail, self.rail, matched=False)
        roles = {"A": Slot("A", "DA", "GA", "S"), "B": Slot("B", "DB", "GB", "S")}
        return [dummy] * self.dummies + [roles[letter] for letter in self.pattern()] + [dummy] * self.dummies

    def leaves(self):
        return [self.unit.leaf]

    def spice(self, name):
        rail = self.rail
        lines = [self.unit.spice_line("MA", "DA", "GA", "S", rail, self.units),
                 self.unit.spice_line("MB", "DB", "GB", "S", rail, self.units),
                 self.unit.spice_line("MDUM", rail, rail, rail, rail, 2 * self.dummies)]
        return "\n".join([f".subckt {name} DA DB GA GB S {rail}", *lines, f".ends {name}"]) + "\n"

    def draw(self, canvas, leaf_paths, name):
        return draw_row(canvas, self.unit, self.slots(), leaf_paths[self.unit.leaf], self.rail, name)
