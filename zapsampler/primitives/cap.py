# ============================================================================
# cap.py                          cap_cmim leaf and common-centroid array
# ============================================================================

from dataclasses import dataclass
from typing import ClassVar

import klayout.db as db

from .. import kit as kits
from ..layout import marker
from ..leaves import Leaf, read as read_leaf
from ..spice import number
from .checks import count, fail, length, nm, on_grid, spice_length, within
from .ring import GuardRing

PLATE_GAP_NM = 580        # Metal5 plate to plate between units
TOP_BAR_NM = 2000         # TopMetal1 bars joining top plates
TRACK_WIDTH_NM = 400      # Metal4 bottom-plate tracks, Metal3 straps
TRACK_PITCH_NM = 1200
TRACK_CLEAR_NM = 300      # top-plate bar to the nearest track
RING_CLEAR_NM = 1000
MAX_CAPACITORS = 4
MAX_UNITS = 64


@dataclass(frozen=True)
class CapCmim:
    """One cap_cmim of w by l um: top plate TopMetal1, bottom plate Metal5."""

    w: float
    l: float

    model: ClassVar[str] = "cap_cmim"
    ring: ClassVar[str] = "ptap"

    def __post_init__(self):
        kit = kits.default()
        for name in ("w", "l"):
            value = getattr(self, name)
            length(name, value)
            on_grid(name, value)
            within(name, value, kit.length("cmim_minLW"), kit.length("cmim_maxLW"))
        area, least, most = self.w * self.l, float(kit.rules["Mim_f"]), float(kit.rules["Mim_g"])
        if area < least - 1e-9:
            fail("l", f"an area of {area:g} um2 is under the kit's {least:g} um2 for one MIM")
        if area > most + 1e-9:
            fail("l", f"an area of {area:g} um2 is over the kit's {most:g} um2 for one MIM")

    @property
    def capacitance(self):
        """Area and perimeter terms of the kit's model, in F."""
        kit = kits.default()
        area = number(kit.rules["cmim_caspec"]) * self.w * self.l * 1e-12
        edge = number(kit.rules["cmim_cpspec"]) * 2 * (self.w + self.l) * 1e-6
        return area + edge

    @property
    def leaf(self):
        return Leaf("cmim", (("w", spice_length(self.w)), ("l", spice_length(self.l))))

    @property
    def ports(self):
        return {"TOP": ("INOUT", "SIGNAL"), "BOT": ("INOUT", "SIGNAL")}

    def leaves(self):
        return [self.leaf]

    def spice_line(self, name, top, bottom, copies=1):
        return f"X{name} {top} {bottom} {self.model} w={spice_length(self.w)} l={spice_length(self.l)} m={copies}"

    def spice(self, name):
        return f".subckt {name} TOP BOT\n{self.spice_line('C1', 'TOP', 'BOT')}\n.ends {name}\n"

    def plates(self, path, kit):
        """(MIM, Metal5, TopMetal1) boxes of the leaf, in its nm."""
        layout = read_leaf(path, self.leaf.key)
        cell = layout.cell(self.leaf.key)
        found = []
        for name in ("MIM.drawing", "Metal5.drawing", "TopMetal1.drawing"):
            index = layout.find_layer(*kit.layer(name))
            region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
            if region.is_empty():
                raise ValueError(f"leaf {self.leaf.key} has no {name}")
            found.append(region.bbox())
        return found

    def draw(self, canvas, leaf_paths, name):
        path = leaf_paths[self.leaf]
        canvas.place(canvas.leaf(path, self.leaf.key), 0, 0)
        _, bottom, top = self.plates(path, canvas.kit)
        canvas.pin("TopMetal1", "TOP", top)
        canvas.pin("Metal5", "BOT", db.Box(bottom.left, bottom.bottom, bottom.right, top.bottom))


def track_offset(index):
    """Bottom-plate tracks in pairs either side of the top-plate bar, so that
    the first two capacitors see it alike."""
    step = TOP_BAR_NM // 2 + TRACK_CLEAR_NM + TRACK_WIDTH_NM // 2 + (index // 2) * TRACK_PITCH_NM
    return -step if index % 2 == 0 else step


def centroid_placement(counts, rows, columns):
    """Capacitor index of each inner site, symmetric about the array's centre."""
    grid = [[None] * columns for _ in range(rows)]
    sites = [(row, column if row % 2 == 0 else columns - 1 - column) for row in range(rows) for column in range(columns)]
    half = len(sites) // 2
    if len(sites) % 2:
        odd = [index for index, units in enumerate(counts) if units % 2]
        grid[rows // 2][columns // 2] = odd[0]
    wanted = [units // 2 for units in counts]
    placed = [0] * len(counts)
    for step, (row, column) in enumerate(sites[:half]):
        # the capacitor furthest behind its share so far
        choice = max(range(len(counts)), key=lambda index: (wanted[index] * (step + 1) / half - placed[index], -index))
        placed[choice] += 1
        grid[row][column] = choice
        grid[rows - 1 - row][columns - 1 - column] = choice
    return grid


@dataclass(frozen=True)
class CapArray:
    """Capacitors of equal cap_cmim units, common centroid, inside one ring of dummy units."""

    unit: CapCmim
    counts: tuple = (2, 2)
    columns: int = 2

    ring: ClassVar[str] = "ptap"

    def __post_init__(self):
        if not isinstance(self.unit, CapCmim):
            fail("unit", f"{self.unit!r} is not a CapCmim")
        if not isinstance(self.counts, tuple) or not 1 <= len(self.counts) <= MAX_CAPACITORS:
            fail("counts", f"{self.counts!r} is not a tuple of 1 to {MAX_CAPACITORS} unit counts")
        for units in self.counts:
            count("counts", units, 1, MAX_UNITS)
        count("columns", self.columns, 1, MAX_UNITS)
        total = sum(self.counts)
        if total % self.columns:
            fail("columns", f"{total} units do not fill rows of {self.columns}")
        rows = total // self.columns
        odd = sum(units % 2 for units in self.counts)
        centre = rows % 2 == 1 and self.columns % 2 == 1
        if odd > (1 if centre else 0):
            fail("counts", f"{self.counts} cannot share one centroid on {rows} by {self.columns} sites")
        tracks = 2 * ((nm(self.unit.l) // 2 - TOP_BAR_NM // 2 - TRACK_CLEAR_NM - TRACK_WIDTH_NM) // TRACK_PITCH_NM + 1)
        if len(self.counts) > tracks:
            fail("counts", f"a unit {self.unit.l:g} um high has room for {tracks} bottom-plate tracks, "
                           f"not {len(self.counts)}")

    @property
    def rows(self):
        return sum(self.counts) // self.columns

    @property
    def names(self):
        return [f"C{index + 1}" for index in range(len(self.counts))]

    @property
    def bottoms(self):
        return [f"B{index + 1}" for index in range(len(self.counts))]

    @property
    def ports(self):
        signals = {net: ("INOUT", "SIGNAL") for net in ["TOP", *self.bottoms]}
        return {**signals, "VSS": ("INOUT", "GROUND")}

    def leaves(self):
        return [self.unit.leaf]

    def spice(self, name):
        lines = [self.unit.spice_line(capacitor, "TOP", bottom, units)
                 for capacitor, bottom, units in zip(self.names, self.bottoms, self.counts)]
        dummies = 2 * (self.rows + self.columns) + 4
        lines.append(self.unit.spice_line("CDUM", "VSS", "VSS", dummies))
        return "\n".join([f".subckt {name} {' '.join(self.ports)}", *lines, f".ends {name}"]) + "\n"

    def draw(self, canvas, leaf_paths, name):
        kit = canvas.kit
        path = leaf_paths[self.unit.leaf]
        leaf = canvas.leaf(path, self.unit.leaf.key)
        mim, bottom, top = self.unit.plates(path, kit)
        pitch_x = bottom.width() + PLATE_GAP_NM
        pitch_y = bottom.height() + PLATE_GAP_NM
        if pitch_x - top.width() < kit.rule("TM1_b") or pitch_x - mim.width() < kit.rule("Mim_b"):
            raise ValueError(f"unit {self.unit} leaves too little room between plates")
        grid = centroid_placement(self.counts, self.rows, self.columns)
        rows, columns = self.rows + 2, self.columns + 2

        def centre(row, column):
            return column * pitch_x + mim.center().x, row * pitch_y + mim.center().y

        # units and dummies
        for row in range(rows):
            for column in range(columns):
                inner = 0 < row < rows - 1 and 0 < column < columns - 1
                index = grid[row - 1][column - 1] if inner else None
                mark = marker(name, self.names[index], self.ring) if inner else None
                canvas.place(leaf, column * pitch_x, row * pitch_y, mark)

        # top plates
        half = TOP_BAR_NM // 2
        left, low = centre(1, 1)
        right, high = centre(rows - 2, columns - 2)
        for row in range(1, rows - 1):
            _, y = centre(row, 1)
            canvas.box("TopMetal1", left - half, y - half, right + half, y + half)
        for column in sorted({1, (columns - 1) // 2, columns // 2, columns - 2}):
            x, _ = centre(1, column)
            canvas.box("TopMetal1", x - half, low - half, x + half, high + half)
        middle_x, middle_y = centre(rows // 2, columns // 2)
        canvas.pin("TopMetal1", "TOP", db.Box(middle_x - half, middle_y - half, middle_x + half, middle_y + half))

        # dummy plates, both on VSS
        plates_all = db.Box(bottom.left, bottom.bottom, (columns - 1) * pitch_x + bottom.right, (rows - 1) * pitch_y + bottom.top)
        plates_inner = db.Box(pitch_x + bottom.left, pitch_y + bottom.bottom,
                              (columns - 2) * pitch_x + bottom.right, (rows - 2) * pitch_y + bottom.top)
        canvas.region("Metal5", db.Region(plates_all) - db.Region(plates_inner.enlarged(PLATE_GAP_NM, PLATE_GAP_NM)))
        x0, y0 = centre(0, 0)
        x1, y1 = centre(rows - 1, columns - 1)
        canvas.region("TopMetal1", db.Region(db.Box(x0 - half, y0 - half, x1 + half, y1 + half))
                      - db.Region(db.Box(x0 + half, y0 + half, x1 - half, y1 - half)))
        via = kit.rule("TV1_a")
        for column in range(columns - 1):
            x = (column + 1) * pitch_x - (pitch_x - mim.width()) // 2
            canvas.box("TopVia1", x - via // 2, y0 - via // 2, x + via // 2, y0 + via // 2)

        # bottom plates: a Metal4 track a capacitor under each row, Metal3 straps at the left
        strap_x = [plates_all.left - (index + 1) * TRACK_PITCH_NM for index in range(len(self.counts))]
        track_y = {}
        for row in range(1, rows - 1):
            for index in range(len(self.counts)):
                y = row * pitch_y + mim.center().y + track_offset(index)
                track_y.setdefault(index, []).append(y)
                canvas.box("Metal4", strap_x[index] - TRACK_WIDTH_NM // 2 - 100, y - TRACK_WIDTH_NM // 2,
                           plates_all.right, y + TRACK_WIDTH_NM // 2)
                canvas.via("Metal3", strap_x[index], y)
            for column in range(1, columns - 1):
                index = grid[row - 1][column - 1]
                x, _ = centre(row, column)
                canvas.via("Metal4", x, track_y[index][-1], columns=2)
        for index, x in enumerate(strap_x):
            ys = track_y[index]
            strap = canvas.box("Metal3", x - TRACK_WIDTH_NM // 2, min(ys) - TRACK_WIDTH_NM // 2,
                               x + TRACK_WIDTH_NM // 2, max(ys) + TRACK_WIDTH_NM // 2)
            canvas.pin("Metal3", self.bottoms[index], strap)

        # guard ring, tied to the dummies below the array
        content = canvas.top.bbox()
        inner = content.enlarged(RING_CLEAR_NM, RING_CLEAR_NM)
        outer = GuardRing(inner.width() / 1000, inner.height() / 1000, "ptap").draw_at(canvas, inner.left, inner.bottom)
        tie_x, tie_y = (plates_all.left + plates_all.right) // 2, (outer.bottom + inner.bottom) // 2
        canvas.box("Metal5", tie_x - 500, tie_y - 500, tie_x + 500, plates_all.bottom + 100)
        pad = round((float(kit.rules["Mn_d"]) * 1e6) ** 0.5 / 10) * 10 + 100
        for metal in ("Metal4", "Metal3", "Metal2", "Metal1"):
            canvas.via(metal, tie_x, tie_y)
            if metal != "Metal1":
                canvas.box(metal, tie_x - pad // 2, tie_y - pad // 2, tie_x + pad // 2, tie_y + pad // 2)
        canvas.pin("Metal1", "VSS", db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
