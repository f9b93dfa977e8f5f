# ============================================================================
# mirror.py                       Interdigitated current mirror
# ============================================================================

from dataclasses import dataclass

from .checks import count, fail
from .mos import Mos
from .rows import Slot, draw_row

MAX_UNITS = 16
MAX_DUMMIES = 4


def interleave(first, second):
    """Positions of 'first' spread evenly among first + second units."""
    total = first + second
    places = {round((index + 0.5) * total / first - 0.5) for index in range(first)}
    return ["A" if place in places else "B" for place in range(total)]


@dataclass(frozen=True)
class CurrentMirror:
    """Reference and output units of one size, interdigitated, with dummies at both ends."""

    unit: Mos
    ratio: tuple = (1, 1)
    dummies: int = 1

    def __post_init__(self):
        if not isinstance(self.unit, Mos):
            fail("unit", f"{self.unit!r} is not an Nmos or Pmos")
        if self.unit.multiplier != 1:
            fail("unit", "a unit has multiplier 1; the ratio sets the copies")
        if not isinstance(self.ratio, tuple) or len(self.ratio) != 2:
            fail("ratio", f"{self.ratio!r} is not a pair of unit counts")
        for side in self.ratio:
            count("ratio", side, 1, MAX_UNITS)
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
        return {"IN": ("INOUT", "SIGNAL"), "OUT": ("INOUT", "SIGNAL"), self.rail: ("INOUT", supply)}

    def slots(self):
        dummy = Slot("DUMMY", self.rail, self.rail, self.rail, matched=False)
        roles = {"A": Slot("REF", "IN", "IN", self.rail), "B": Slot("OUT", "OUT", "IN", self.rail)}
        middle = [roles[letter] for letter in interleave(*self.ratio)]
        return [dummy] * self.dummies + middle + [dummy] * self.dummies

    def leaves(self):
        return [self.unit.leaf]

    def spice(self, name):
        rail = self.rail
        lines = [self.unit.spice_line("MREF", "IN", "IN", rail, rail, self.ratio[0]),
                 self.unit.spice_line("MOUT", "OUT", "IN", rail, rail, self.ratio[1]),
                 self.unit.spice_line("MDUM", rail, rail, rail, rail, 2 * self.dummies)]
        return "\n".join([f".subckt {name} IN OUT {rail}", *lines, f".ends {name}"]) + "\n"

    def draw(self, canvas, leaf_paths, name):
        return draw_row(canvas, self.unit, self.slots(), leaf_paths[self.unit.leaf], self.rail, name)
