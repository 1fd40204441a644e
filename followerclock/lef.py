import sys
from pathlib import Path

import gdstk

from followerclock.row import SITE
from followerclock.rules import LAYERS

BOUNDARY = LAYERS["prBoundary.boundary"]

ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class LefError(Exception):
    pass


def _merged(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def _points(polygon):
    return [(round(x, 3), round(y, 3)) for x, y in polygon.points]


def _shape(polygon):
    points = _points(polygon)
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {xs[0]:.3f} {ys[0]:.3f} {xs[1]:.3f} {ys[1]:.3f} ;"
    return "POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in points) + " ;"


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such layout")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LefError(f"{path}: no cell {name}")
    return cells[name]


def abstract(cell, ports):
    """Pins from the labelled pin shapes, and every other metal as obstruction."""
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)

    outline = by_layer.get(BOUNDARY)
    if not outline:
        raise LefError(f"{cell.name}: no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    (x0, y0), (x1, y1) = _merged(outline)[0].bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise LefError(f"{cell.name}: the boundary must start at the origin, not at ({x0}, {y0})")

    labels = {}
    for label in cell.get_labels():
        for name in ROUTING:
            if (label.layer, label.texttype) == LAYERS[f"{name}.text"]:
                labels.setdefault(label.text, []).append((name, label.origin))

    missing = [port for port in ports if port not in labels]
    if missing:
        raise LefError(f"{cell.name}: no label for port {', '.join(missing)}")

    # a label off every pin shape names an inner net
    def on_pin(layer, point):
        return [shape for shape in _merged(by_layer.get(LAYERS[f"{layer}.pin"], [])) if shape.contain(point)]

    extra = [text for text, found in labels.items() if text not in ports and any(on_pin(*where) for where in found)]
    if extra:
        raise LefError(f"{cell.name}: label {', '.join(extra)} is not a port")

    pins = {}
    for port, found in labels.items():
        if port not in ports:
            continue
        for layer, (x, y) in found:
            hits = on_pin(layer, (x, y))
            if not hits:
                raise LefError(f"{cell.name}: the label {port} on {layer} lies on no pin shape")
            pins.setdefault(port, []).extend((layer, shape) for shape in hits)

    obstructions = {}
    for layer in ROUTING:
        drawn = by_layer.get(LAYERS[layer], [])
        pin_shapes = [shape for shapes in pins.values() for name, shape in shapes if name == layer]
        rest = gdstk.boolean(drawn, pin_shapes, "not", precision=1e-4) if drawn else []
        if rest:
            obstructions[layer] = _merged(rest)
    return (x1, y1), pins, obstructions


def write_macro(cell, ports):
    (width, height), pins, obstructions = abstract(cell, ports)
    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for port, (direction, use, comment) in ports.items():
        lines += [f"  PIN {port}", f"    # {comment}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND") or port == "VB":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in ROUTING:
            shapes = [shape for name, shape in pins[port] if name == layer]
            if shapes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_shape(shape)}" for shape in sorted(shapes, key=_points)]
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        for layer, shapes in obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {_shape(shape)}" for shape in sorted(shapes, key=_points)]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return lines


def write_lef(gds, name, ports, path):
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", ""]
    lines += write_macro(read_cell(gds, name), ports)
    lines += ["", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


if __name__ == "__main__":
    from followerclock.cells import CELLS
    try:
        for name in sys.argv[1:] or CELLS:
            write_lef(f"build/gds/{name}.gds", name, CELLS[name].PORTS, f"build/lef/{name}.lef")
    except LefError as error:
        sys.exit(f"lef: {error}")
