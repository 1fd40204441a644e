from followerclock.place import Cell, npn, resistor, series

NAME = "fc_latch_stack_1"

PORTS = {
    "VCC": ("INOUT", "POWER", "positive supply"),
    "VEE": ("INOUT", "GROUND", "negative supply and substrate"),
    "VB": ("INPUT", "SIGNAL", "tail bias from fc_bias_1"),
    "D": ("INPUT", "SIGNAL", "data, E-level"),
    "D_N": ("INPUT", "SIGNAL", "data complement, E-level"),
    "CK": ("INPUT", "SIGNAL", "clock, E-level, transparent while high"),
    "CK_N": ("INPUT", "SIGNAL", "clock complement, E-level"),
    "Q": ("OUTPUT", "SIGNAL", "output, E-level"),
    "Q_N": ("OUTPUT", "SIGNAL", "output complement, E-level"),
}

# rppd, 2 um wide but the pull-downs
LOAD = 5.65
EMITTER = 4.88
PULL_DOWN = 9.3

DEVICES = [
    # clock shifters under the level diode, each with its pull-down
    *series("RPC1", "rppd", 0.5, PULL_DOWN, "VEE", "cks", 2),
    npn("FC1", 1, "cd", "CK", "cks"),
    npn("DC", 1, "VCC", "VCC", "cd"),
    npn("FC2", 1, "cd", "CK_N", "cks_n"),
    *series("RPC2", "rppd", 0.5, PULL_DOWN, "VEE", "cks_n", 2),

    # tail and clock pair
    resistor("RE", "rppd", 2.0, EMITTER, "VEE", "ete"),
    npn("QC1", 1, "ed", "cks", "et"),
    npn("QT", 1, "et", "VB", "ete"),
    npn("QC2", 1, "eh", "cks_n", "et"),

    # hold pair on the output followers and data pair, two instances a side each
    npn("QH1A", 1, "y_n", "Q", "eh"),
    npn("QH2A", 1, "y", "Q_N", "eh"),
    npn("QH1B", 1, "y_n", "Q", "eh"),
    npn("QH2B", 1, "y", "Q_N", "eh"),
    npn("QD1A", 1, "y_n", "D", "ed"),
    npn("QD2A", 1, "y", "D_N", "ed"),
    npn("QD1B", 1, "y_n", "D", "ed"),
    npn("QD2B", 1, "y", "D_N", "ed"),
    resistor("RL1", "rppd", 2.0, LOAD, "y", "VCC"),
    resistor("RL2", "rppd", 2.0, LOAD, "y_n", "VCC"),

    # output followers and their pull-downs
    npn("FQ1", 1, "VCC", "y", "Q"),
    npn("FQ2", 1, "VCC", "y_n", "Q_N"),
    *series("RPQ1", "rppd", 0.5, PULL_DOWN, "VEE", "Q", 2),
    *series("RPQ2", "rppd", 0.5, PULL_DOWN, "VEE", "Q_N", 2),
]

CELL = Cell(NAME, DEVICES, ports=("D", "D_N", "CK", "CK_N", "Q", "Q_N"))


def draw():
    return CELL.draw()


# logic of the Liberty view
LATCH = {"enable": "CK", "data_in": "D"}
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}

# a legal static state, inputs driven at E-level: one V_BE under VCC and the swing below that
STATE = {"D": 1, "D_N": 0, "CK": 1, "CK_N": 0}
SWING = 0.45
HIGH_BELOW_VCC = 0.85
