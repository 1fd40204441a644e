import gdstk

from followerclock.primitives import via_stack
from followerclock.rules import LAYERS, snap


def _rect(x0, y0, x1, y1):
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.ports = []

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, y0, x1, y1 = _rect(x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def place(self, primitive, x, y):
        x, y = snap(x), snap(y)
        self.cell.add(gdstk.Reference(primitive.cell, (x, y)))
        placed = {}
        for name, terminal in primitive.terminals.items():
            x0, y0, x1, y1 = terminal.rect
            placed[name] = (snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y))
        return placed

    def wire(self, layer, points, width):
        # manhattan segments, each end carried half a width past its point
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"wire on {layer} from {(xa, ya)} to {(xb, yb)} is not manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        return self.place(via_stack(bottom, top, columns, rows), x, y)

    def pin(self, layer, name, x0, y0, x1, y1, label_at=None):
        rect = self.box(layer, x0, y0, x1, y1)
        self.box(f"{layer}.pin", x0, y0, x1, y1)
        number, texttype = LAYERS[f"{layer}.text"]
        x, y = label_at or ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=texttype))
        self.ports.append((name, layer, rect))
        return rect

    def label(self, layer, name, x, y):
        # names an inner net for extraction; no pin shape, so no LEF pin
        number, texttype = LAYERS[f"{layer}.text"]
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=texttype))

    def boundary(self, width, height):
        self.box("prBoundary.boundary", 0, 0, width, height)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(str(path))
