# ============================================================================
# layout.py                       klayout.db drawing helpers, in nm
# ============================================================================

from pathlib import Path

import klayout.db as db

from . import kit as kits

MARKER_KEY = 1  # GDS PROPATTR of the marker on matched instances
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def marker(cell, role, ring):
    """The text a matched instance carries: the cell, its role and the ring kind it needs."""
    return f"zapsampler matched {cell} {role} {ring}"


class Canvas:
    """One top cell and the leaves it places."""

    def __init__(self, name, kit=None):
        self.kit = kit or kits.default()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._leaves = {}

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        number, datatype = self.kit.layer(name)
        return self.layout.layer(number, datatype)

    def rule(self, name):
        return self.kit.rule(name)

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def region(self, layer, region):
        self.top.shapes(self.layer(layer)).insert(region)

    def shapes(self, layer):
        region = db.Region(self.top.begin_shapes_rec(self.layer(layer)))
        region.merge()
        return region

    def leaf(self, path, key):
        """The leaf cell, read into this layout once."""
        if key not in self._leaves:
            source = db.Layout()
            source.read(str(path))
            cell = self.layout.create_cell(key)
            cell.copy_tree(source.cell(key))
            self._leaves[key] = cell
        return self._leaves[key]

    def place(self, cell, x, y, mark=None):
        instance = self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))
        if mark is not None:
            instance.set_property(MARKER_KEY, mark)
        return instance

    def cuts(self, cut, box, size, space, enclosure, enclosure_y=None):
        """An array of square cuts centred in box, kept enclosure inside it."""
        enclosure_y = enclosure if enclosure_y is None else enclosure_y
        inner = db.Box(box.left + enclosure, box.bottom + enclosure_y, box.right - enclosure, box.top - enclosure_y)
        columns = (inner.width() + space) // (size + space)
        rows = (inner.height() + space) // (size + space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {cut} fits in {box}")
        x0 = inner.left + (inner.width() - columns * size - (columns - 1) * space) // 2
        y0 = inner.bottom + (inner.height() - rows * size - (rows - 1) * space) // 2
        x0, y0 = snap(x0), snap(y0)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, x, y, columns=1, rows=1):
        """Via cuts from metal lower to the next one up, centred on (x, y), with landings on both metals."""
        cut = VIAS[lower]
        upper = METALS[METALS.index(lower) + 1]
        prefix = "V1" if cut == "Via1" else "Vn"
        size, space = self.rule(f"{prefix}_a"), self.rule(f"{prefix}_b")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        x0, y0 = snap(x - span_x // 2), snap(y - span_y // 2)
        for column in range(columns):
            for row in range(rows):
                cx, cy = x0 + column * (size + space), y0 + row * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        side, end = self.rule(f"{prefix}_c"), self.rule(f"{prefix}_c1")
        upper_side, upper_end = self.rule("Mn_c"), self.rule("Mn_c1")
        lower_box = self.box(lower, x0 - side, y0 - end, x0 + span_x + side, y0 + span_y + end)
        upper_box = self.box(upper, x0 - upper_end, y0 - upper_side, x0 + span_x + upper_end, y0 + span_y + upper_side)
        return lower_box, upper_box

    def pin(self, metal, net, box):
        """A port: pin shape and label on the metal, over metal already drawn."""
        self.box(f"{metal}.pin", box.left, box.bottom, box.right, box.top)
        centre = box.center()
        self.top.shapes(self.layer(f"{metal}.text")).insert(db.Text(net, db.Trans(db.Vector(centre.x, centre.y))))

    def finish(self):
        """Move the drawing so that its bounding box starts at the origin."""
        box = self.top.bbox()
        self.top.transform(db.Trans(db.Vector(-box.left, -box.bottom)))
        return self.layout

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_cell_properties = False
        self.layout.write(str(path), options)
        return Path(path)


def snap(value, grid=5):
    return int(round(value / grid)) * grid
