from followerclock.place import Cell, npn, resistor, series

NAME = "fc_mux2_1"

PORTS = {
    "VCC": ("INOUT", "POWER", "positive supply"),
    "VEE": ("INOUT", "GROUND", "negative supply and substrate"),
    "VB": ("INPUT", "SIGNAL", "tail bias from fc_bias_1"),
    "A": ("INPUT", "SIGNAL", "clock selected while S is low, C-level"),
    "A_N": ("INPUT", "SIGNAL", "complement of A, C-level"),
    "B": ("INPUT", "SIGNAL", "clock selected while S is high, C-level"),
    "B_N": ("INPUT", "SIGNAL", "complement of B, C-level"),
    "S": ("INPUT", "SIGNAL", "select, C-level"),
    "S_N": ("INPUT", "SIGNAL", "select complement, C-level"),
    "Y": ("OUTPUT", "SIGNAL", "output, C-level"),
    "Y_N": ("OUTPUT", "SIGNAL", "output complement, C-level"),
}

# rppd, 2 um wide but the pull-downs
LOAD = 5.38
EMITTER = 4.88
PULL_DOWN = 9.3

DEVICES = [
    # unit tail under the level diode
    resistor("RE", "rppd", 2.0, EMITTER, "VEE", "et"),
    npn("QT", 1, "tc", "VB", "et"),
    npn("QL", 1, "cl", "cl", "tc"),

    # A side: the S_N follower onto the lower device, and the pair devices on Y_N
    *series("RPD2", "rppd", 0.5, PULL_DOWN, "VEE", "sn", 5),
    npn("FSN", 1, "VCC", "S_N", "sn"),
    npn("QSA", 1, "ea", "sn", "cl"),
    npn("QA1", 1, "Y_N", "A", "ea"),
    npn("QB1", 1, "Y_N", "B", "eb"),

    # loads in the middle, each beside the collectors of its own output
    resistor("RL2", "rppd", 2.0, LOAD, "Y_N", "VCC"),
    resistor("RL1", "rppd", 2.0, LOAD, "Y", "VCC"),

    # B side: the pair devices on Y, and the S follower onto the lower device
    npn("QA2", 1, "Y", "A_N", "ea"),
    npn("QB2", 1, "Y", "B_N", "eb"),
    npn("QSB", 1, "eb", "sp", "cl"),
    npn("FS", 1, "VCC", "S", "sp"),
    *series("RPD1", "rppd", 0.5, PULL_DOWN, "VEE", "sp", 5),
]

# Y and Y_N each stay on one side of the loads, which keeps their trunks apart and the output node
# small. The pair emitters ea and eb cross the middle instead
CELL = Cell(NAME, DEVICES, ports=("A", "A_N", "B", "B_N", "S", "S_N", "Y", "Y_N"))


def draw():
    return CELL.draw()


# logic of the Liberty view
FUNCTION = {"Y": "(A&!S)|(B&S)", "Y_N": "!((A&!S)|(B&S))"}

# a legal static state, inputs driven at the library swing
STATE = {"A": 1, "A_N": 0, "B": 0, "B_N": 1, "S": 0, "S_N": 1}
SWING = 0.45
