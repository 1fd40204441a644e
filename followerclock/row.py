import math

from followerclock.layout import Canvas
from followerclock.primitives import ptap1, rppd, rsil
from followerclock.route import branch_via
from followerclock.rules import NPN13G2, RULES, snap

SITE = "fc_site"
SITE_WIDTH = 0.48
COLUMN = SITE_WIDTH
TRACK = 0.42
HEIGHT = 30 * TRACK

# rails straddle the cell edge, so flipped rows share them
RAIL_HALF = 2 * TRACK
VEE_Y = RAIL_HALF / 2
VCC_Y = HEIGHT - RAIL_HALF / 2
VB_Y = 4 * TRACK
VB_WIDTH = 0.5
TAP_HEIGHT = 0.78
TAP_MARGIN = SITE_WIDTH / 2

# device rows: npn13G2 emitters on one line, resistor bodies from one line up, their pSD clear of the tap's
NPN_Y = 6.4
RESISTOR_Y = math.ceil((TAP_HEIGHT + RULES["pSD.c1"] + RULES["pSD.b"] + RULES["Rppd.c"] + RULES["Cnt.a"]
                        + RULES["Cnt.d"] + RULES["Rppd.b"]) / 0.05) * 0.05


def _tracks(low, high):
    # Metal1 tracks whose trunk keeps M1.b from the metal under and over the band
    _, y0, _, y1 = branch_via("Metal1", "Metal2").terminals["Metal1"].rect
    clear = (y1 - y0) / 2 + RULES["M1.b"]
    first, last = math.ceil((low + clear) / TRACK - 1e-9), math.floor((high - clear) / TRACK + 1e-9)
    return tuple(round(index * TRACK, 6) for index in range(first, last + 1))


_HEAD_TOP = RESISTOR_Y + max(device(0.5, 0.5).terminals["1"].rect[3] for device in (rppd, rsil))

# low band from the resistors' lower heads to the npn13G2 bases, high band from the collectors to VCC
CHANNEL_LOW = _tracks(_HEAD_TOP, NPN_Y + NPN13G2["base.metal.bottom"])
CHANNEL_HIGH = _tracks(NPN_Y + NPN13G2["collector.metal.multiple"][1], HEIGHT - RAIL_HALF)


def row_cell(name, sites):
    if not isinstance(sites, int) or sites < 2:
        raise ValueError(f"a row cell is at least 2 sites of {SITE_WIDTH} um wide, got {sites!r}")
    width = snap(sites * SITE_WIDTH)
    canvas = Canvas(name)
    canvas.width = width
    canvas.boundary(width, HEIGHT)

    canvas.pin("Metal1", "VEE", 0, -RAIL_HALF, width, RAIL_HALF)
    canvas.pin("Metal1", "VCC", 0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF)
    canvas.pin("Metal3", "VB", 0, VB_Y - VB_WIDTH / 2, width, VB_Y + VB_WIDTH / 2)

    # substrate tie under VEE, inside the cell so that flipped neighbours' contacts never meet
    canvas.place(ptap1(snap(width - 2 * TAP_MARGIN), TAP_HEIGHT), TAP_MARGIN, 0)
    return canvas


def site_lef():
    return "\n".join([
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {SITE_WIDTH:.2f} BY {HEIGHT:.2f} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        "",
    ])
