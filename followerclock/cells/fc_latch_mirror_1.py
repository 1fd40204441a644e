from followerclock.place import Cell, npn, resistor, series

NAME = "fc_latch_mirror_1"

PORTS = {
    "VCC": ("INOUT", "POWER", "positive supply"),
    "VEE": ("INOUT", "GROUND", "negative supply and substrate"),
    "VB": ("INPUT", "SIGNAL", "tail bias from fc_bias_1"),
    "D": ("INPUT", "SIGNAL", "data, C-level"),
    "D_N": ("INPUT", "SIGNAL", "data complement, C-level"),
    "CK": ("INPUT", "SIGNAL", "clock, C-level, transparent while high"),
    "CK_N": ("INPUT", "SIGNAL", "clock complement, C-level"),
    "Q": ("OUTPUT", "SIGNAL", "output, C-level"),
    "Q_N": ("OUTPUT", "SIGNAL", "output complement, C-level"),
}

# rppd: a length for the 2 um wide mirror and emitter resistors, width and length for the others
LOAD = (5.0, 3.3)
MIRROR = 1.03
EMITTER = 4.88
LEVEL = (4.0, 3.32)
PULL_DOWN = (0.75, 9.3)


def _mirror(side, node, collector):
    # diode and four mirror instances on one emitter net, one emitter resistor per instance
    resistors = [resistor(f"RMD{side}", "rppd", 2.0, MIRROR, f"ed{side}", "x")]
    resistors += [resistor(f"RMT{side}{letter}", "rppd", 2.0, MIRROR, f"et{side}", "x") for letter in "ABCD"]
    transistors = [npn(f"D{side}", 1, node, node, f"ed{side}")]
    transistors += [npn(f"T{side}{letter}", 1, collector, node, f"et{side}") for letter in "ABCD"]
    return resistors, transistors


RM1, MIRROR1 = _mirror(1, "n1", "cd")
RM2, MIRROR2 = _mirror(2, "n2", "ch")

DEVICES = [
    # tail of five unit sources under the level resistor, then every mirror emitter resistor on x
    *[resistor(f"RE{letter}", "rppd", 2.0, EMITTER, "VEE", f"et{letter.lower()}") for letter in "ABCDE"],
    *[npn(f"QT{letter}", 1, "tc", "VB", f"et{letter.lower()}") for letter in "ABCDE"],
    resistor("RLV", "rppd", *LEVEL, "x", "tc"),
    *RM1,
    *reversed(RM2),

    # clock side: followers into n1 and n2 with their pull-downs, and the mirrors
    *series("RPD1", "rppd", *PULL_DOWN, "VEE", "n1", 3),
    npn("F1", 1, "VCC", "CK", "n1"),
    *MIRROR1,
    *reversed(MIRROR2),
    npn("F2", 1, "VCC", "CK_N", "n2"),
    *series("RPD2", "rppd", *PULL_DOWN, "VEE", "n2", 3),

    # data pair on T1, loads, and hold pair on T2, side by side so that Q, Q_N, D and D_N stay short
    *[npn(f"QD1{letter}", 1, "Q_N", "D", "cd") for letter in "ABC"],
    *[npn(f"QD2{letter}", 1, "Q", "D_N", "cd") for letter in "ABC"],
    resistor("RL1", "rppd", *LOAD, "Q", "VCC"),
    resistor("RL2", "rppd", *LOAD, "Q_N", "VCC"),
    *[npn(f"QH1{letter}", 1, "Q_N", "Q", "ch") for letter in "AB"],
    *[npn(f"QH2{letter}", 1, "Q", "Q_N", "ch") for letter in "AB"],
]

# the low band is full with the mirror emitter nets and x, so the clock side goes high
HIGH = "the low band is full with the mirror emitter nets"
# neighbouring output trunks would couple 9 fF, which the opposite swings double
APART = "Q and Q_N on the outer tracks of the low band"
CELL = Cell(NAME, DEVICES, ports=("D", "D_N", "CK", "CK_N", "Q", "Q_N"),
            channels={net: ("high", HIGH) for net in ("n1", "n2", "CK", "CK_N")},
            tracks={"Q_N": (2.1, APART), "Q": (4.62, APART)})


def draw():
    return CELL.draw()


# logic of the Liberty view
LATCH = {"enable": "CK", "data_in": "D"}
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}

# a legal static state, inputs driven at the cell's own swing
STATE = {"D": 1, "D_N": 0, "CK": 1, "CK_N": 0}
SWING = 0.44
