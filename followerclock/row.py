from followerclock.layout import Canvas
from followerclock.primitives import ptap1
from followerclock.rules import snap

SITE = "fc_site"
SITE_WIDTH = 0.48
TRACK = 0.42
HEIGHT = 30 * TRACK

# rails straddle the cell edge, so flipped rows share them
RAIL_HALF = 2 * TRACK
VB_Y = 4 * TRACK
VB_WIDTH = 0.5
TAP_HEIGHT = 0.78
TAP_MARGIN = SITE_WIDTH / 2

CHANNEL_LOW = (RAIL_HALF + 0.2, 3.0)
CHANNEL_HIGH = (10.3, HEIGHT - RAIL_HALF - 0.2)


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
