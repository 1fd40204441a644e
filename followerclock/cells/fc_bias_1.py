from followerclock.place import Cell, npn, parallel, resistor, series

NAME = "fc_bias_1"

PORTS = {
    "VCC": ("INOUT", "POWER", "positive supply"),
    "VEE": ("INOUT", "GROUND", "negative supply and substrate"),
    "VB": ("OUTPUT", "SIGNAL", "tail bias, V_BE plus V_RE above VEE"),
}

LONG = 9.3

# resistors left to right
DEVICES = [
    *series("RPD", "rppd", 1.0, 3.7, "VB", "VEE", 2),
    resistor("RP", "rppd", 0.815, 5.0, "VEE", "E2"),
    *series("RB", "rppd", 2.6, 6.18, "B", "VEE", 6),
    *series("RA", "rppd", 2.74, LONG, "T", "B", 6),
    *series("RIN", "rppd", 0.705, LONG, "T", "P1", 2),
    resistor("RC", "rppd", 2.0, 0.74, "T", "CP"),
    resistor("RN", "rppd", 1.63, LONG, "T", "VCC"),
]

# ptat pair, QP1 between pairs of QP2 so that both see the same gradient
PTAT = {"QP1": parallel("QP1", 4, npn, 1, "P1", "P1", "VEE"),
        "QP2": parallel("QP2", 16, npn, 1, "B", "P1", "E2")}
for group in range(4):
    DEVICES += PTAT["QP2"][4 * group:4 * group + 2] + [PTAT["QP1"][group]] + PTAT["QP2"][4 * group + 2:4 * group + 4]

DEVICES += [
    *parallel("QM", 8, npn, 1, "CM", "B", "VEE"),
    npn("DC", 1, "CP", "CP", "CM"),
    *parallel("QH", 4, npn, 1, "HC", "CP", "VB"),
    npn("DL2", 2, "L1", "L1", "HC"),
    npn("DL1", 2, "VCC", "VCC", "L1"),
]

CELL = Cell(NAME, DEVICES)


def draw():
    return CELL.draw()
