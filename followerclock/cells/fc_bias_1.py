import math

from followerclock.primitives import npn_row, rppd, via_stack
from followerclock.row import HEIGHT, RAIL_HALF, SITE_WIDTH, TAP_HEIGHT, VB_Y, row_cell
from followerclock.rules import NPN13G2, RULES, snap

NAME = "fc_bias_1"

PORTS = {
    "VCC": ("INOUT", "POWER", "positive supply"),
    "VEE": ("INOUT", "GROUND", "negative supply and substrate"),
    "VB": ("OUTPUT", "SIGNAL", "tail bias, V_BE plus V_RE above VEE"),
}

# order along the shared substrate ring: name, Nx, collector, base, emitter
WIDLAR = []
for group in range(4):
    WIDLAR += [(f"QP2{chr(65 + 4 * group + index)}", 1, "B", "P1", "E2") for index in range(2)]
    WIDLAR += [(f"QP1{chr(65 + group)}", 1, "P1", "P1", "VEE")]
    WIDLAR += [(f"QP2{chr(65 + 4 * group + index)}", 1, "B", "P1", "E2") for index in range(2, 4)]

TRANSISTORS = WIDLAR + [(f"QM{chr(65 + index)}", 1, "CM", "B", "VEE") for index in range(8)] + [
    ("DC", 1, "CP", "CP", "CM"),
] + [(f"QH{chr(65 + index)}", 1, "HC", "CP", "VB") for index in range(4)] + [
    ("DL2", 2, "L1", "L1", "HC"),
    ("DL1", 2, "VCC", "VCC", "L1"),
]


def series(first, last, prefix, count):
    # segments from bottom to top, joined alternately at the top and the bottom
    joints = [f"{prefix}.{index}" for index in range(1, count)]
    ends = [first] + joints + [last]
    return [(ends[index], ends[index + 1]) if index % 2 == 0 else (ends[index + 1], ends[index])
            for index in range(count)]


# name, width, length, then the nets of each segment from bottom to top
LONG = 9.3
RESISTORS = [
    ("RPD", 1.0, 3.7, [("VEE", "RPD.1"), ("VB", "RPD.1")]),
    ("RP", 0.815, 5.0, [("VEE", "E2")]),
    ("RB", 2.6, 6.18, series("B", "VEE", "RB", 6)),
    ("RA", 2.74, LONG, series("T", "B", "RA", 6)),
    ("RIN", 0.705, LONG, [("T", "RIN.1"), ("P1", "RIN.1")]),
    ("RC", 2.0, 0.74, [("T", "CP")]),
    ("RN", 1.63, LONG, [("T", "VCC")]),
]

Y_NPN = 6.4
# resistor pSD clears the tap's pSD by pSD.b
Y_RES = math.ceil((TAP_HEIGHT + RULES["pSD.c1"] + RULES["pSD.b"] + RULES["Rppd.c"] + RULES["Cnt.a"]
                   + RULES["Cnt.d"] + RULES["Rppd.b"]) / 0.05) * 0.05
Y_RES_HIGH = 4.3
LOW_TRACKS = {"T": 2.1, "P1": 2.52, "B": 2.94, "CP": 3.36}
HIGH_TRACKS = {"L1": 9.24, "HC": 9.66, "CM": 10.08, "E2": 10.5}
TRACK_WIDTH = via_stack("Metal1", "Metal2", 1, 1).bbox()[3] * 2
STUB = 0.3
STUB_MIN = math.ceil(RULES["Mn.d"] / STUB / 0.05) * 0.05
# diode strap beside the emitter metal, clear of it by M1.e
STRAP = (snap(NPN13G2["emitter.metal.half_width"] + RULES["M1.e"]), snap(NPN13G2["emitter.metal.half_width"] + RULES["M1.e"] + STUB))
MARGIN = 1.2


# a Metal1 terminal reaches its track, rail or the VB line on a Metal2 stub at x
def _exits(canvas, net, rect, side, x, jog=None):
    _, y0, x1, y1 = rect
    y = (y0 + y1) / 2
    if jog is not None:
        canvas.wire("Metal1", [(x1 - 0.1, y), (jog, y)], y1 - y0)
        x = jog
    canvas.via("Metal1", "Metal2", x, y)
    _stub(canvas, net, x, y, side)


def _stub(canvas, net, x, y, side):
    if net == "VEE":
        target = RAIL_HALF / 2
    elif net == "VCC":
        target = HEIGHT - RAIL_HALF / 2
    elif net == "VB":
        target = VB_Y
    else:
        target = (LOW_TRACKS if side == "down" else HIGH_TRACKS)[net]
    low, high = sorted((y, target))
    if high - low < STUB_MIN:
        middle = (low + high) / 2
        low, high = middle - STUB_MIN / 2, middle + STUB_MIN / 2
    canvas.box("Metal2", x - STUB / 2, low, x + STUB / 2, high)
    if net == "VB":
        canvas.via("Metal2", "Metal3", x, target)
    else:
        canvas.via("Metal1", "Metal2", x, target)
    return target


def draw():
    reach = {}

    def touch(net, x):
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    # resistor strips, with Metal1 jumpers between series segments
    strips = []
    x = MARGIN
    for name, width, length, segments in RESISTORS:
        for nets in segments:
            strips.append((name, width, length, nets, x))
            x = snap(x + width + 1.2)
    resistor_end = x

    row = npn_row([nx for _, nx, *_ in TRANSISTORS])
    row_left = snap(resistor_end - row.bbox()[0] + 0.6)
    width = row_left + row.bbox()[2] + MARGIN
    sites = int(-(-width // SITE_WIDTH))
    canvas = row_cell(NAME, sites)

    ends = {}
    for name, width, length, (bottom, top), x in strips:
        y = Y_RES_HIGH if name == "RC" else Y_RES
        device = rppd(width, length)
        placed = canvas.place(device, x, y)
        for terminal, net in (("1", bottom), ("2", top)):
            rect = placed[terminal]
            if "." in net:
                ends.setdefault(net, []).append(rect)
                continue
            middle = (rect[0] + rect[2]) / 2
            if net == "VEE" and terminal == "1":
                canvas.box("Metal1", rect[0], RAIL_HALF - 0.1, rect[2], rect[1] + 0.05)
            elif net == "VCC" and terminal == "2":
                canvas.box("Metal1", rect[0], rect[3] - 0.05, rect[2], HEIGHT - RAIL_HALF + 0.1)
            else:
                side = "down" if net in LOW_TRACKS or net in ("VB", "VEE") else "up"
                offset = 0.5 if name == "RC" and terminal == "2" else (-0.5 if name == "RC" else 0)
                canvas.via("Metal1", "Metal2", middle + offset, (rect[1] + rect[3]) / 2)
                _stub(canvas, net, middle + offset, (rect[1] + rect[3]) / 2, side)
                touch(net, middle + offset)
    for rects in ends.values():
        (a, b) = sorted(rects)
        canvas.box("Metal1", a[0], a[1], b[2], a[3])

    # transistors in one substrate ring, diodes strapped base to collector on the right of the emitter
    terminals = canvas.place(row, row_left, Y_NPN)
    for index, (name, nx, collector, base, emitter) in enumerate(TRANSISTORS):
        c, b, e = terminals[f"C{index}"], terminals[f"B{index}"], terminals[f"E{index}"]
        left = e[0] + NPN13G2["emitter.metal2.half_width"]
        if collector == base:
            canvas.box("Metal1", left + STRAP[0], b[3] - 0.05, left + STRAP[1], c[1] + 0.05)

        # emitter leaves on Metal2 left of centre
        side = "up" if emitter in HIGH_TRACKS or emitter == "VCC" else "down"
        start = (e[1] + e[3]) / 2
        _stub(canvas, emitter, left - 0.6, start, side)
        touch(emitter, left - 0.6)

        # collector up, or down past the emitter on a jog to the right
        if collector == base:
            side = "down" if collector in LOW_TRACKS else "up"
            _exits(canvas, collector, b if side == "down" else c, side, left + 0.6)
            touch(collector, left + 0.6)
            continue
        if collector in HIGH_TRACKS or collector == "VCC":
            _exits(canvas, collector, c, "up", left + 0.6)
            touch(collector, left + 0.6)
        else:
            jog = snap(c[2] + RULES["Mn.e"] + STUB)
            _exits(canvas, collector, c, "down", jog, jog=jog)
            touch(collector, jog)
        _exits(canvas, base, b, "down", left + 0.6)
        touch(base, left + 0.6)

    # tracks
    for net, y in {**LOW_TRACKS, **HIGH_TRACKS}.items():
        low, high = reach[net]
        canvas.wire("Metal1", [(low, y), (high, y)], TRACK_WIDTH)
    return canvas
