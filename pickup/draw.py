"""Rectangles, cuts, via stacks, labels and ports on klayout.db, all in nm on the 5 nm grid."""

from dataclasses import dataclass

import klayout.db as db

from . import tech


class DrawError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 > self.x1 or self.y0 > self.y1:
            raise DrawError(f"box {self} is inside out")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def to_db(self):
        return db.Box(self.x0, self.y0, self.x1, self.y1)

    def transformed(self, trans):
        return Box.from_db(self.to_db().transformed(trans))

    @classmethod
    def from_db(cls, box):
        return cls(box.left, box.bottom, box.right, box.top)

    @classmethod
    def around(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def check_grid(*values):
    for value in values:
        if not isinstance(value, int) or not tech.on_grid(value):
            raise DrawError(f"{value} nm is not on the {tech.GRID} nm grid")


def cut_positions(start, end, size, space):
    """Lower edges of as many cuts as fit between start and end, centred as a group."""
    count = (end - start + space) // (size + space)
    if count < 1:
        return []
    spare = end - start - (count * size + (count - 1) * space)
    first = start + tech.snap_down(spare // 2)
    return [first + index * (size + space) for index in range(count)]


class Canvas:
    def __init__(self, name, layout=None, devices=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = tech.DBU_UM
        if self.layout.has_cell(name):
            raise DrawError(f"cell {name} drawn twice")
        self.cell = self.layout.create_cell(name)
        self.ports = {}
        self._devices = {} if devices is None else devices

    def child(self, name):
        """Another cell in the same layout, sharing the devices already read into it."""
        return Canvas(name, self.layout, self._devices)

    def instance(self, child, x=0, y=0, mirror=False):
        """Places a child cell, mirrored top to bottom if asked; returns the transformation."""
        check_grid(x, y)
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(x, y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))
        return trans

    def index(self, name, datatype=None):
        return self.layout.layer(*tech.layer(name, datatype))

    def box(self, layer, box):
        check_grid(box.x0, box.y0, box.x1, box.y1)
        if box.width == 0 or box.height == 0:
            raise DrawError(f"empty {layer} box {box}")
        self.cell.shapes(self.index(layer)).insert(box.to_db())
        return box

    def ring(self, layer, outer, inner):
        """One polygon with one hole, so the ring is closed by construction."""
        for box in (outer, inner):
            check_grid(box.x0, box.y0, box.x1, box.y1)
        if not (outer.x0 < inner.x0 and outer.y0 < inner.y0 and inner.x1 < outer.x1 and inner.y1 < outer.y1):
            raise DrawError(f"ring {outer} does not enclose {inner}")
        polygon = db.Polygon(outer.to_db())
        polygon.insert_hole(inner.to_db())
        self.cell.shapes(self.index(layer)).insert(polygon)

    def wire(self, layer, points, width):
        """A Manhattan path of boxes; each segment runs half a width past its ends, so corners close."""
        if width % (2 * tech.GRID):
            raise DrawError(f"a wire {width} nm wide has its edges off the grid")
        if len(points) < 2:
            raise DrawError("a wire needs two points")
        half = width // 2
        boxes = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise DrawError(f"wire segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
            boxes.append(self.box(layer, Box(min(x0, x1) - half, min(y0, y1) - half,
                                             max(x0, x1) + half, max(y0, y1) + half)))
        return boxes

    def cuts(self, cut, area):
        """Fills an area with an array of cuts; an area that holds none is an error."""
        rules = tech.CUT_RULES[cut]
        xs = cut_positions(area.x0, area.x1, rules["size"], rules["space"])
        ys = cut_positions(area.y0, area.y1, rules["size"], rules["space"])
        if not xs or not ys:
            raise DrawError(f"{area} holds no {cut}")
        for x in xs:
            for y in ys:
                self.box(cut, Box(x, y, x + rules["size"], y + rules["size"]))
        return len(xs) * len(ys)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """Via stack from one metal to another, centred on (x, y); returns each metal's pad."""
        order = tech.METALS
        low, high = order.index(bottom), order.index(top)
        if low >= high:
            raise DrawError(f"no via from {bottom} up to {top}")
        pads = {}
        for lower, upper in zip(order[low:high], order[low + 1:high + 1]):
            cut = tech.CUTS[(lower, upper)]
            rules = tech.CUT_RULES[cut]
            size, space = rules["size"], rules["space"]
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            array = Box.around(x, y, width, height)
            self.cuts(cut, array)
            for metal, (side, end) in ((lower, rules["below"]), (upper, rules["above"])):
                pad = self._pad(metal, array.grown(side, end))
                pads[metal] = pad if metal not in pads else pads[metal].union(pad)
        for metal, pad in pads.items():
            self.box(metal, pad)
        return pads

    def _pad(self, metal, pad):
        # grow a small pad until it meets the metal's least area
        while pad.width * pad.height < tech.AREA[metal]:
            pad = pad.grown(0, tech.GRID)
        return pad

    def label(self, layer, text, x, y):
        check_grid(x, y)
        shapes = self.cell.shapes(self.index(layer, tech.LABEL_DATATYPE))
        shapes.insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def port(self, name, layer, box):
        """A named port: pin shape and label on metal in this cell."""
        if layer not in tech.METALS:
            raise DrawError(f"port {name} must be on metal, not {layer}")
        if name in self.ports:
            raise DrawError(f"port {name} drawn twice")
        check_grid(box.x0, box.y0, box.x1, box.y1)
        self.cell.shapes(self.index(layer, tech.PIN_DATATYPE)).insert(box.to_db())
        x, y = tech.snap_down(box.center[0]), tech.snap_down(box.center[1])
        self.label(layer, name, x, y)
        self.ports[name] = (layer, box)

    def place(self, path, x=0, y=0):
        """Places a device GDS (read once per layout) with its origin at (x, y)."""
        check_grid(x, y)
        path = str(path)
        if path not in self._devices:
            before = {cell.cell_index() for cell in self.layout.each_cell()}
            self.layout.read(path)
            new = [cell for cell in self.layout.each_cell() if cell.cell_index() not in before and cell.is_top()]
            if len(new) != 1:
                raise DrawError(f"{path} must hold one top cell, it holds {len(new)}")
            self._devices[path] = new[0]
        device = self._devices[path]
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(x, y))))
        return device

    def bbox(self):
        return Box.from_db(self.cell.bbox())

    def write(self, path):
        self.layout.write(str(path))
