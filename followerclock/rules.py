GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "HeatTrans": (51, 0),
    "HeatRes": (52, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "prBoundary.boundary": (189, 4),
}

RULES = {
    # wells
    "NW.e": 0.24,
    "NBL.a": 1.00,

    # active and implants
    "Act.a": 0.15,
    "pSD.c1": 0.03,
    "pSD.b": 0.31,
    "pSD.n": 0.18,

    # poly
    "Gat.a": 0.13,

    # salicide block
    "Sal.c": 0.20,
    "Sal.e": 0.20,

    # contacts
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.20,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "CntB.a": 0.16,
    "CntB.a1": 0.34,
    "CntB.d": 0.07,
    "CntB.h1": 0.05,

    # metals and vias
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,
    "M1.c1": 0.05,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "Mn.e": 0.24,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,

    # resistors
    "Rsil.a": 0.50,
    "Rsil.b": 0.12,
    "Rsil.e": 0.18,
    "Rsil.f": 0.50,
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,

    # hbt
    "npnG2.c": 0.20,
    "npnG2.d": 1.21,
    "npnG2.e": 0.27,
    "npn13G2.a": 0.90,
}

# M1.e and Mn.e apply where two lines run side by side for more than this, in um
WIDE_RUN = 1.0

# Cnt.b1, V1.b1 and Vn.b1 apply once rows and columns both exceed these counts.
ARRAY_LIMITS = {"Cnt.b1": 4, "V1.b1": 3, "Vn.b1": 3}

# Section 6.1 withholds the HBT's inner rules, so these dimensions are read off the
# kit's own npn13G2 cell and PCell. Offsets are from the emitter centre.
NPN13G2 = {
    "Nx.min": 1,
    "Nx.max": 10,
    "emitter.width": 0.07,
    "emitter.length": 0.90,
    "pitch": 1.85,
    "heattrans.over.emitter": 0.05,
    "emitter.metal.half_width": 0.35,
    "emitter.metal.bottom": -0.785,
    "emitter.metal.top": 0.77,
    "emitter.via.inner": 0.11,
    "emitter.via.bottom": -0.72,
    "emitter.via.pitch": 0.41,
    "emitter.via.rows": 4,
    "collector.cont.half_length": 0.825,
    "collector.cont.bottom": 1.05,
    "collector.activ.half_width": 0.925,
    "collector.activ.bottom": 0.98,
    "collector.activ.top": 1.28,
    "collector.metal.half_width": 0.925,
    "collector.metal.single": (1.01, 1.25),
    "collector.metal.multiple": (1.02, 1.46),
    "base.cont.half_length": 0.76,
    "base.cont.bottom": -1.22,
    "base.metal.half_width": 0.975,
    "base.metal.bottom": -1.26,
    "base.metal.top": -1.02,
    "emitter.metal2.half_width": 0.925,
    "emitter.pin.half_width": 0.745,
    "activ.mask": ((0.925, 0.98), (0.925, -0.62), (0.445, -0.62), (0.235, -0.83)),
    "nsd.block": ((0.305, 0.94), (0.555, 0.69), (0.555, -0.48), (0.975, -0.90), (0.975, -2.43)),
    "trans.half_width": 2.45,
    "trans.bottom": -2.43,
    "trans.top": 2.88,
    "ring.activ.width": 0.50,
    "label.name": (0.015, 2.31),
    "label.area": (0.475, -0.115),
}

# Values that the kit's PCells choose beyond the minimum rules; the comparison
# with the kit's devices depends on them.
PCELL = {
    "rppd.metal.over.cont": 0.07,
    "rsil.metal.over.cont": 0.05,
    "tap.min": 0.78,
}


def rule(name):
    return RULES[name]


def layer(name):
    return LAYERS[name]


def metal(layer, letter):
    # M1.<letter> for Metal1, Mn.<letter> for Metal2 to Metal5
    if layer == "Metal1":
        return RULES[f"M1.{letter}"]
    if layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        return RULES[f"Mn.{letter}"]
    raise ValueError(f"no metal rule {letter} for layer {layer!r}")


def snap(value):
    return round(round(value / GRID) * GRID, 6)
