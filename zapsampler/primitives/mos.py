# ============================================================================
# mos.py                          sg13_lv_nmos and sg13_lv_pmos leaves
# ============================================================================

from dataclasses import dataclass
from typing import ClassVar

from .. import kit as kits
from ..leaves import Leaf
from .checks import count, fail, nm, on_grid, spice_length, within
from .rows import Slot, draw_row

MAX_MULTIPLIER = 100  # copies the row generator places side by side


@dataclass(frozen=True)
class Mos:
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1

    pcell: ClassVar[str] = ""
    model: ClassVar[str] = ""
    ring: ClassVar[str] = ""

    def __post_init__(self):
        kit = kits.default()
        prefix = self.pcell
        min_l, max_l = kit.length(f"{prefix}_minL"), kit.length(f"{prefix}_maxL")
        min_w, max_w = kit.length(f"{prefix}_minW"), kit.length(f"{prefix}_maxW")
        max_fingers = int(kit.rules[f"{prefix}_maxNG"])

        count("fingers", self.fingers, 1, max_fingers)
        count("multiplier", self.multiplier, 1, MAX_MULTIPLIER)
        if not isinstance(self.w, (int, float)) or isinstance(self.w, bool) or self.w <= 0:
            fail("w", f"{self.w!r} is not a positive width in um")
        if not isinstance(self.l, (int, float)) or isinstance(self.l, bool) or self.l <= 0:
            fail("l", f"{self.l!r} is not a positive length in um")
        on_grid("l", self.l)
        within("l", self.l, min_l, max_l)
        on_grid("w", self.w)
        if nm(self.w) % (self.fingers * 5):
            fail("w", f"{self.w:g} um does not split into {self.fingers} fingers on the 5 nm grid")
        finger = self.finger_width
        if finger < min_w - 1e-9:
            fail("w", f"finger width {finger:g} um is under the minimum of {min_w:g} um")
        if finger > max_w + 1e-9:
            fail("w", f"finger width {finger:g} um is over the maximum of {max_w:g} um")
        # The PCell leaves a narrow finger off the 10 nm grid without contacts.
        if finger < 0.3 - 1e-9 and nm(finger) % 10:
            fail("w", f"finger width {finger:g} um is under 0.3 um and not a multiple of 10 nm")

    @property
    def finger_width(self):
        return nm(self.w) / self.fingers / 1000

    @property
    def leaf(self):
        return Leaf(self.pcell, (("w", spice_length(self.w)), ("l", spice_length(self.l)), ("ng", str(self.fingers))))

    def spice_line(self, name, drain, gate, source, body, multiplier=None):
        copies = self.multiplier if multiplier is None else multiplier
        return (f"X{name} {drain} {gate} {source} {body} {self.model} w={spice_length(self.w)} "
                f"l={spice_length(self.l)} ng={self.fingers} m={copies}")

    def unit(self):
        """The same device with one copy, the unit of a mirror or pair."""
        return type(self)(self.w, self.l, self.fingers, 1)

    @property
    def ports(self):
        return {"D": ("INOUT", "SIGNAL"), "G": ("INPUT", "SIGNAL"), "S": ("INOUT", "SIGNAL")}

    def leaves(self):
        return [self.leaf]

    def spice(self, name):
        return f".subckt {name} D G S B\n{self.spice_line('M1', 'D', 'G', 'S', 'B')}\n.ends {name}\n"

    def draw(self, canvas, leaf_paths, name):
        """The copies side by side on one set of tracks. The body is the substrate or the leaf's own well."""
        slots = [Slot("M1", "D", "G", "S", matched=False)] * self.multiplier
        return draw_row(canvas, self.unit(), slots, leaf_paths[self.leaf], None, name, with_ring=False)


@dataclass(frozen=True)
class Nmos(Mos):
    pcell: ClassVar[str] = "nmos"
    model: ClassVar[str] = "sg13_lv_nmos"
    ring: ClassVar[str] = "ptap"
    rail: ClassVar[str] = "VSS"


@dataclass(frozen=True)
class Pmos(Mos):
    pcell: ClassVar[str] = "pmos"
    model: ClassVar[str] = "sg13_lv_pmos"
    ring: ClassVar[str] = "ntap"
    rail: ClassVar[str] = "VDD"

