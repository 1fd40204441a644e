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

# rppd, 2 um wide but the pull-downs
LOAD = 3.37
MIRROR = 2.3
EMITTER = 4.88
PULL_DOWN = 9.3


def _mirror(side, node, collector):
    # diode and three mirror instances, each with its own emitter resistor
    resistors = [resistor(f"RMD{side}", "rppd", 2.0, MIRROR, f"ed{side}", "x")]
    resistors += [resistor(f"RMT{side}{letter}", "rppd", 2.0, MIRROR, f"et{side}{letter.lower()}", "x")
                  for letter in "ABC"]
    transistors = [npn(f"D{side}", 1, node, node, f"ed{side}")]
    transistors += [npn(f"T{side}{letter}", 1, collector, node, f"et{side}{letter.lower()}") for letter in "ABC"]
    return resistors, transistors


RM1, MIRROR1 = _mirror(1, "n1", "cd")
RM2, MIRROR2 = _mirror(2, "n2", "ch")

DEVICES = [
    # tail of two unit sources under the level resistor
    resistor("REA", "rppd", 2.0, EMITTER, "VEE", "eta"),
    resistor("REB", "rppd", 2.0, EMITTER, "VEE", "etb"),
    npn("QTA", 1, "tc", "VB", "eta"),
    npn("QTB", 1, "tc", "VB", "etb"),
    resistor("RLV", "rppd", 2.0, EMITTER, "x", "tc"),

    # clock side: follower F1 into n1, with its pull-down
    *series("RPD1", "rppd", 0.5, PULL_DOWN, "VEE", "n1", 5),
    *RM1,
    npn("F1", 1, "VCC", "CK", "n1"),
    *MIRROR1,

    # data pair on T1, three instances a side
    *[npn(f"QD1{letter}", 1, "Q_N", "D", "cd") for letter in "ABC"],
    *[npn(f"QD2{letter}", 1, "Q", "D_N", "cd") for letter in "ABC"],
    resistor("RL1", "rppd", 2.0, LOAD, "Q", "VCC"),
    resistor("RL2", "rppd", 2.0, LOAD, "Q_N", "VCC"),

    # hold pair on T2, one instance a side for the least load on Q
    npn("QH1", 1, "Q_N", "Q", "ch"),
    npn("QH2", 1, "Q", "Q_N", "ch"),
    *MIRROR2,
    npn("F2", 1, "VCC", "CK_N", "n2"),
    *RM2,
    *series("RPD2", "rppd", 0.5, PULL_DOWN, "VEE", "n2", 5),
]

# the low band carries the mirrors' emitter resistor nets and x, so the clock side goes high
HIGH = "the low band is full with the mirror emitter nets"
CELL = Cell(NAME, DEVICES, ports=("D", "D_N", "CK", "CK_N", "Q", "Q_N"),
            channels={net: ("high", HIGH) for net in ("n1", "n2", "CK", "CK_N")})


def draw():
    return CELL.draw()


# logic of the Liberty view
LATCH = {"enable": "CK", "data_in": "D"}
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}

# a legal static state, inputs driven at the cell's own swing
STATE = {"D": 1, "D_N": 0, "CK": 1, "CK_N": 0}
SWING = 0.42
