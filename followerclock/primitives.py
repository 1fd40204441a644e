import math
from dataclasses import dataclass, field

import gdstk

from followerclock.rules import LAYERS, NPN13G2, PCELL, RULES, ARRAY_LIMITS, snap

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
STACK_BOTTOMS = ["Activ", "GatPoly"] + METALS[:-1]


@dataclass(frozen=True)
class Terminal:
    name: str
    layer: tuple
    rect: tuple

    @property
    def center(self):
        x0, y0, x1, y1 = self.rect
        return ((x0 + x1) / 2, (y0 + y1) / 2)


@dataclass
class Primitive:
    cell: gdstk.Cell
    terminals: dict = field(default_factory=dict)
    trans: tuple = None

    @property
    def name(self):
        return self.cell.name

    def terminal(self, name):
        return self.terminals[name]

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (snap(x0), snap(y0), snap(x1), snap(y1))


_cache = {}


def _tag(value):
    text = f"{snap(value):g}"
    return text.replace("-", "m").replace(".", "p")


def _box(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def _polygon(cell, name, points):
    layer, datatype = LAYERS[name]
    cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in points], layer=layer, datatype=datatype))


def _label(cell, name, text, x, y, rotation=0):
    layer, datatype = LAYERS[name]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), rotation=rotation, layer=layer, texttype=datatype))


def _ring(cell, name, x0, y0, x1, y1, width):
    outer = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)))
    inner = gdstk.rectangle((snap(x0 + width), snap(y0 + width)), (snap(x1 - width), snap(y1 - width)))
    layer, datatype = LAYERS[name]
    for shape in gdstk.boolean(outer, inner, "not", layer=layer, datatype=datatype):
        cell.add(shape)


def _require(condition, rule, message):
    if not condition:
        raise ValueError(f"{rule}: {message}")


def _cut_array(cell, name, x0, y0, x1, y1, size, space, enclosure):
    # same centring as the kit's tap arrays, so taps line up with its devices
    count_x = math.floor((x1 - x0 - 2 * enclosure + space) / (size + space) + 1e-3)
    count_y = math.floor((y1 - y0 - 2 * enclosure + space) / (size + space) + 1e-3)
    span_x = count_x * (size + space) - space
    span_y = count_y * (size + space) - space
    left = x0 + snap((x1 - x0 - span_x) / 2)
    bottom = y0 + snap((y1 - y0 - span_y) / 2)
    for j in range(count_y):
        for i in range(count_x):
            xa = left + i * (size + space)
            ya = bottom + j * (size + space)
            _box(cell, name, xa, ya, xa + size, ya + size)
    return count_x, count_y, (left, bottom, left + span_x, bottom + span_y)


# npn13G2

def _npn_body(cell, nx):
    d = NPN13G2
    we = d["emitter.width"] / 2
    le = d["emitter.length"] / 2
    grow = d["heattrans.over.emitter"]
    via = RULES["V1.a"]
    for index in range(nx):
        x = index * d["pitch"]

        _box(cell, "EmWind", x - we, -le, x + we, le)
        _box(cell, "HeatTrans", x - we - grow, -le - grow, x + we + grow, le + grow)

        # emitter contact column
        half = d["emitter.metal.half_width"]
        _box(cell, "Metal1", x - half, d["emitter.metal.bottom"], x + half, d["emitter.metal.top"])
        inner = d["emitter.via.inner"]
        for row in range(d["emitter.via.rows"]):
            y = d["emitter.via.bottom"] + row * d["emitter.via.pitch"]
            _box(cell, "Via1", x - inner - via, y, x - inner, y + via)
            _box(cell, "Via1", x + inner, y, x + inner + via, y + via)

        # collector and base contacts
        half = d["collector.cont.half_length"]
        bottom = d["collector.cont.bottom"]
        _box(cell, "Cont", x - half, bottom, x + half, bottom + RULES["Cnt.a"])
        half = d["base.cont.half_length"]
        bottom = d["base.cont.bottom"]
        _box(cell, "Cont", x - half, bottom, x + half, bottom + RULES["Cnt.a"])
        half = d["collector.activ.half_width"]
        _box(cell, "Activ", x - half, d["collector.activ.bottom"], x + half, d["collector.activ.top"])

        right = list(d["activ.mask"])
        _polygon(cell, "Activ.mask", [(x + px, py) for px, py in right] + [(x - px, py) for px, py in reversed(right)])
        right = list(d["nsd.block"])
        _polygon(cell, "nSD.block", [(x + px, py) for px, py in right] + [(x - px, py) for px, py in reversed(right)])

    stretch = (nx - 1) * d["pitch"]
    terminals = {}

    # rails shared by every emitter
    half = d["collector.metal.half_width"]
    low, high = d["collector.metal.single"] if nx == 1 else d["collector.metal.multiple"]
    rect = _box(cell, "Metal1", -half, low, stretch + half, high)
    _box(cell, "Metal1.pin", *rect)
    terminals["C"] = Terminal("C", LAYERS["Metal1"], rect)

    half = d["base.metal.half_width"]
    rect = _box(cell, "Metal1", -half, d["base.metal.bottom"], stretch + half, d["base.metal.top"])
    _box(cell, "Metal1.pin", *rect)
    terminals["B"] = Terminal("B", LAYERS["Metal1"], rect)

    half = d["emitter.metal2.half_width"]
    rect = _box(cell, "Metal2", -half, d["emitter.metal.bottom"], stretch + half, d["emitter.metal.top"])
    terminals["E"] = Terminal("E", LAYERS["Metal2"], rect)
    half = d["emitter.pin.half_width"]
    pin = _box(cell, "Metal2.pin", -half, d["emitter.metal.bottom"], stretch + half, d["emitter.metal.top"])

    # the deck finds the device by these labels, so they stay in every flattened copy
    _label(cell, "TEXT", "npn13G2", *d["label.name"])
    for name in ("C", "B"):
        x0, y0, x1, y1 = terminals[name].rect
        _label(cell, "TEXT", name, (x0 + x1) / 2, (y0 + y1) / 2)
    _label(cell, "TEXT", "E", (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)

    half = d["trans.half_width"]
    trans = _box(cell, "TRANS", -half, d["trans.bottom"], stretch + half, d["trans.top"])
    return terminals, trans


def npn_ring(x0, y0, x1, y1):
    box = tuple(snap(v) for v in (x0, y0, x1, y1))
    key = ("npn_ring", box)
    if key in _cache:
        return _cache[key]
    name = "fc_npn_ring_" + "_".join(_tag(v) for v in box)
    cell = gdstk.Cell(name)
    gap = RULES["npnG2.c"]
    width = NPN13G2["ring.activ.width"]
    outer = 2 * gap + width
    _ring(cell, "pSD", box[0] - outer, box[1] - outer, box[2] + outer, box[3] + outer, outer)
    _ring(cell, "Activ", box[0] - gap - width, box[1] - gap - width, box[2] + gap + width, box[3] + gap + width, width)
    result = Primitive(cell, {})
    _cache[key] = result
    return result


def npn13G2(nx=1, ring=True):
    _require(isinstance(nx, int) and NPN13G2["Nx.min"] <= nx <= NPN13G2["Nx.max"],
             "npn13G2.a", f"Nx must be an integer from {NPN13G2['Nx.min']} to {NPN13G2['Nx.max']}, got {nx!r}")
    key = ("npn13G2", nx, ring)
    if key in _cache:
        return _cache[key]
    name = f"fc_npn13G2_nx{nx}" + ("" if ring else "_noring")
    cell = gdstk.Cell(name)
    terminals, trans = _npn_body(cell, nx)
    _label(cell, "TEXT", f"Ae={nx}*1*{NPN13G2['emitter.width']:.2f}*{NPN13G2['emitter.length']:.2f}",
           trans[0] + NPN13G2["label.area"][0], trans[1] + NPN13G2["label.area"][1], rotation=math.pi / 2)
    if ring:
        cell.add(*npn_ring(*trans).cell.get_polygons())
    result = Primitive(cell, terminals, trans)
    _cache[key] = result
    return result


def npn_row(nxs):
    # TRANS boxes abut and one substrate ring goes round the row
    _require(len(nxs) >= 1, "npnG2.b", "a row needs at least one npn13G2")
    devices = [npn13G2(nx, ring=False) for nx in nxs]
    key = ("npn_row", tuple(nxs))
    if key in _cache:
        return _cache[key]
    cell = gdstk.Cell("fc_npn_row_" + "_".join(f"nx{nx}" for nx in nxs))
    terminals = {}
    origin = 0.0
    for index, device in enumerate(devices):
        if index:
            origin = snap(origin + devices[index - 1].trans[2] - device.trans[0])
        cell.add(gdstk.Reference(device.cell, (origin, 0)))
        for name, terminal in device.terminals.items():
            x0, y0, x1, y1 = terminal.rect
            terminals[f"{name}{index}"] = Terminal(f"{name}{index}", terminal.layer,
                                                   (snap(x0 + origin), y0, snap(x1 + origin), y1))
    first, last = devices[0].trans, devices[-1].trans
    trans = (first[0], first[1], snap(origin + last[2]), first[3])
    cell.add(gdstk.Reference(npn_ring(*trans).cell))
    result = Primitive(cell, terminals, trans)
    _cache[key] = result
    return result


# resistors

def _resistor_ends(cell, w, l, reach, over):
    # contact bar across each head, metal over it
    terminals = {}
    cut = RULES["Cnt.a"]
    inset = RULES["CntB.d"]
    side = inset - RULES["CntB.h1"]
    for name, y in (("1", -reach - cut), ("2", l + reach)):
        if w - 2 * inset >= RULES["CntB.a1"]:
            _box(cell, "Cont", inset, y, w - inset, y + cut)
        else:
            _cut_array(cell, "Cont", 0, y, w, y + cut, cut, RULES["Cnt.b"], RULES["Cnt.d"])
        rect = _box(cell, "Metal1", side, y - over, w - side, y + cut + over)
        terminals[name] = Terminal(name, LAYERS["Metal1"], rect)
    return terminals


def _resistor(kind, w, l, width_rule, length_rule, reach):
    _require(w >= RULES[width_rule] - 1e-9, width_rule, f"{kind} width {w} um is under {RULES[width_rule]} um")
    _require(l >= RULES[length_rule] - 1e-9, length_rule, f"{kind} length {l} um is under {RULES[length_rule]} um")
    _require(abs(snap(w) - w) < 1e-9 and abs(snap(l) - l) < 1e-9, "grid", f"{kind} w and l must lie on the 5 nm grid")
    cell = gdstk.Cell(f"fc_{kind}_w{_tag(w)}_l{_tag(l)}")
    head = reach + RULES["Cnt.a"] + RULES["Cnt.d"]
    _box(cell, "GatPoly", 0, -head, w, 0)
    _box(cell, "GatPoly", 0, l, w, l + head)
    return cell, head


def rppd(w, l):
    key = ("rppd", w, l)
    if key in _cache:
        return _cache[key]
    reach = RULES["Rppd.c"]
    cell, head = _resistor("rppd", w, l, "Rppd.a", "Rppd.e", reach)
    _box(cell, "PolyRes", 0, 0, w, l)
    _box(cell, "HeatRes", 0, 0, w, l)

    sal = RULES["Sal.c"]
    psd = RULES["Rppd.b"]
    _box(cell, "SalBlock", -sal, 0, w + sal, l)
    _box(cell, "pSD", -psd, -head - psd, w + psd, l + head + psd)

    # EXTBlock covers the pSD and widens to the SalBlock over the body
    extb = RULES["Rppd.d"]
    shapes = gdstk.boolean(gdstk.rectangle((-extb, -head - extb), (w + extb, l + head + extb)),
                           gdstk.rectangle((-sal, 0), (w + sal, l)), "or",
                           layer=LAYERS["EXTBlock"][0], datatype=LAYERS["EXTBlock"][1])
    for shape in shapes:
        shape.points[:] = [[snap(x), snap(y)] for x, y in shape.points]
        cell.add(shape)

    terminals = _resistor_ends(cell, w, l, reach, PCELL["rppd.metal.over.cont"])
    result = Primitive(cell, terminals)
    _cache[key] = result
    return result


def rsil(w, l):
    key = ("rsil", w, l)
    if key in _cache:
        return _cache[key]
    reach = RULES["Rsil.b"]
    cell, head = _resistor("rsil", w, l, "Rsil.a", "Rsil.f", reach)
    for name in ("RES", "PolyRes", "HeatRes"):
        _box(cell, name, 0, 0, w, l)
    extb = RULES["Rsil.e"]
    _box(cell, "EXTBlock", -extb, -head - extb, w + extb, l + head + extb)

    terminals = _resistor_ends(cell, w, l, reach, PCELL["rsil.metal.over.cont"])
    result = Primitive(cell, terminals)
    _cache[key] = result
    return result


# taps

def _tap(kind, w, l):
    least = PCELL["tap.min"]
    _require(w >= least - 1e-9 and l >= least - 1e-9, "tap.min",
             f"{kind} w and l must be at least {least} um (the kit's smallest tap), got {w} x {l}")
    _require(abs(snap(w) - w) < 1e-9 and abs(snap(l) - l) < 1e-9, "grid", f"{kind} w and l must lie on the 5 nm grid")
    if kind == "ntap1":
        _require(w >= RULES["NBL.a"] - 1e-9, "NBL.a",
                 f"ntap1 width {w} um is under {RULES['NBL.a']} um")
    key = (kind, w, l)
    if key in _cache:
        return _cache[key]
    cell = gdstk.Cell(f"fc_{kind}_w{_tag(w)}_l{_tag(l)}")

    size = RULES["Cnt.a"]
    space = RULES["Cnt.b"]
    count_x, count_y, _ = _cut_array(cell, "Cont", 0, 0, w, l, size, space, RULES["Cnt.c"])

    # the kit's taps take the wider space from 4 by 4 on, one step before Cnt.b1 needs it
    if count_x >= ARRAY_LIMITS["Cnt.b1"] and count_y >= ARRAY_LIMITS["Cnt.b1"]:
        cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Cont"]])
        space = RULES["Cnt.b1"]
        _cut_array(cell, "Cont", 0, 0, w, l, size, space, RULES["Cnt.c"])
    cuts = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Cont"]]
    x0 = min(b[0][0] for b in cuts)
    y0 = min(b[0][1] for b in cuts)
    x1 = max(b[1][0] for b in cuts)
    y1 = max(b[1][1] for b in cuts)

    side = RULES["M1.c"]
    cap = RULES["M1.c1"]
    rect = _box(cell, "Metal1", x0 - side, y0 - side - cap, x1 + side, y1 + side + cap)
    _box(cell, "Activ", 0, 0, w, l)
    if kind == "ptap1":
        over = RULES["pSD.c1"]
        _box(cell, "pSD", -over, -over, w + over, l + over)
        _box(cell, "Substrate", 0, 0, w, l)
    else:
        over = RULES["NW.e"]
        _box(cell, "NWell", -over, -over, w + over, l + over)
        _box(cell, "nBuLay", -over, -over, w + over, l + over)
    result = Primitive(cell, {"TIE": Terminal("TIE", LAYERS["Metal1"], rect)})
    _cache[key] = result
    return result


def ptap1(w=0.78, l=0.78):
    return _tap("ptap1", w, l)


def ntap1(w=1.0, l=0.78):
    return _tap("ntap1", w, l)


# via stacks

def _array(count, size, space):
    span = count * size + (count - 1) * space
    return [-span / 2 + i * (size + space) for i in range(count)], span


def via_stack(bottom="Metal1", top="Metal2", columns=2, rows=2, caps=None):
    # caps names the axis ("x" or "y") of a plate's end caps where the array shape should not choose it
    caps = dict(caps or {})
    _require(set(caps.values()) <= {"x", "y"}, "caps", f"end caps go along x or y, got {caps!r}")
    _require(bottom in STACK_BOTTOMS, "layers", f"bottom layer {bottom!r} is not one of {STACK_BOTTOMS}")
    _require(top in METALS, "layers", f"top layer {top!r} is not one of {METALS}")
    start = 0 if bottom in ("Activ", "GatPoly") else METALS.index(bottom) + 1
    _require(METALS.index(top) >= start, "layers", f"top layer {top!r} is not above {bottom!r}")
    _require(isinstance(columns, int) and isinstance(rows, int) and columns >= 1 and rows >= 1,
             "size", f"columns and rows must be positive integers, got {columns!r} x {rows!r}")
    key = ("via", bottom, top, columns, rows, tuple(sorted(caps.items())))
    if key in _cache:
        return _cache[key]
    turned = "".join(f"_{name}{axis}" for name, axis in sorted(caps.items()))
    cell = gdstk.Cell(f"fc_via_{bottom}_{top}_{columns}x{rows}{turned}")

    # each level: (cut, its size, space, lower enclosure side/end, upper enclosure side/end, lower min, upper min)
    levels = []
    if start == 0:
        enclosure = RULES["Cnt.c"] if bottom == "Activ" else RULES["Cnt.d"]
        levels.append((bottom, "Cont", "Metal1", RULES["Cnt.a"], "Cnt", enclosure, enclosure,
                       RULES["M1.c"], RULES["M1.c1"], RULES["Cnt.a"], RULES["M1.a"]))
    for index in range(max(start, 1), METALS.index(top) + 1):
        lower, upper = METALS[index - 1], METALS[index]
        cut = CUTS[lower]
        if cut == "TopVia1":
            levels.append((lower, cut, upper, RULES["TV1.a"], "TV1", RULES["TV1.c"], RULES["TV1.c"],
                           RULES["TV1.d"], RULES["TV1.d"], RULES["Mn.a"], RULES["TM1.a"]))
        elif cut == "Via1":
            levels.append((lower, cut, upper, RULES["V1.a"], "V1", RULES["V1.c"], RULES["V1.c1"],
                           RULES["Mn.c"], RULES["Mn.c1"], RULES["M1.a"], RULES["Mn.a"]))
        else:
            levels.append((lower, cut, upper, RULES["Vn.a"], "Vn", RULES["Vn.c"], RULES["Vn.c1"],
                           RULES["Mn.c"], RULES["Mn.c1"], RULES["Mn.a"], RULES["Mn.a"]))

    plates = {}

    def grow(name, half_x, half_y, least):
        half_x, half_y = max(half_x, least / 2), max(half_y, least / 2)
        old = plates.get(name, (0, 0))
        plates[name] = (max(old[0], half_x), max(old[1], half_y))

    for lower, cut, upper, size, family, side, end, top_side, top_end, lower_min, upper_min in levels:
        nx, ny = (1, 1) if cut == "TopVia1" else (columns, rows)
        space = RULES[f"{family}.b"]
        limit = ARRAY_LIMITS.get(f"{family}.b1")
        if limit and nx > limit and ny > limit:
            space = RULES[f"{family}.b1"]
        xs, span_x = _array(nx, size, space)
        ys, span_y = _array(ny, size, space)
        for x in xs:
            for y in ys:
                _box(cell, cut, x, y, x + size, y + size)
        # the end-cap enclosure goes on the long side of the array, as in the kit's stacks
        shape = "y" if nx < ny else "x"
        for name, near, far, least in ((lower, side, end, lower_min), (upper, top_side, top_end, upper_min)):
            if caps.get(name, shape) == "y":
                grow(name, span_x / 2 + near, span_y / 2 + far, least)
            else:
                grow(name, span_x / 2 + far, span_y / 2 + near, least)

    terminals = {}
    for name, (half_x, half_y) in plates.items():
        rect = _box(cell, name, -half_x, -half_y, half_x, half_y)
        terminals[name] = Terminal(name, LAYERS[name], rect)
    result = Primitive(cell, terminals)
    _cache[key] = result
    return result
