from followerclock.cells.fc_latch_mirror_1 import EMITTER, LEVEL, MIRROR
from followerclock.place import Cell, npn, resistor, series

NAME = "fc_div2_1"

PORTS = {
    "VCC": ("INOUT", "POWER", "positive supply"),
    "VEE": ("INOUT", "GROUND", "negative supply and substrate"),
    "VB": ("INPUT", "SIGNAL", "tail bias from fc_bias_1"),
    "CK": ("INPUT", "SIGNAL", "clock, C-level, Q toggles on its rising edge"),
    "CK_N": ("INPUT", "SIGNAL", "clock complement, C-level"),
    "Q": ("OUTPUT", "SIGNAL", "output at half the clock frequency, C-level"),
    "Q_N": ("OUTPUT", "SIGNAL", "output complement, C-level"),
}


# At 10 GHz a holding latch's data-pair mirror still carries part of the tail, because its node is
# emptied only through the pull-down, and the data pair, whose input has already changed, steers that
# current against the held output. Pull-downs of half the latch's resistance empty the node sooner, and
# loads 5% longer than the latch's bring the settled swing back inside the library's window
LOAD = (5.0, 3.465)
PULL_DOWN = (1.5, 9.3)


class Latch:
    """The devices of one fc_latch_mirror_1, by section, with the latch's inner nets and device names prefixed.

    clock and clock_n are the nets on the bases of F1 (transparent while high) and F2; d, d_n, q and q_n
    are the data and output nets.
    """

    def __init__(self, prefix, clock, clock_n, d, d_n, q, q_n):
        p = prefix.lower()
        self.tail = [
            *[resistor(f"{prefix}RE{letter}", "rppd", 2.0, EMITTER, "VEE", f"{p}et{letter.lower()}") for letter in "ABCDE"],
            *[npn(f"{prefix}QT{letter}", 1, f"{p}tc", "VB", f"{p}et{letter.lower()}") for letter in "ABCDE"],
            resistor(f"{prefix}RLV", "rppd", *LEVEL, f"{p}x", f"{p}tc"),
        ]
        self.emitter_resistors = [[resistor(f"{prefix}RMD{side}", "rppd", 2.0, MIRROR, f"{p}ed{side}", f"{p}x")]
                                  + [resistor(f"{prefix}RMT{side}{letter}", "rppd", 2.0, MIRROR, f"{p}et{side}", f"{p}x")
                                     for letter in "ABCD"] for side in (1, 2)]
        collectors = {1: f"{p}cd", 2: f"{p}ch"}
        self.mirrors = [[npn(f"{prefix}D{side}", 1, f"{p}n{side}", f"{p}n{side}", f"{p}ed{side}")]
                        + [npn(f"{prefix}T{side}{letter}", 1, collectors[side], f"{p}n{side}", f"{p}et{side}")
                           for letter in "ABCD"] for side in (1, 2)]
        self.pull_downs = [series(f"{prefix}RPD{side}", "rppd", *PULL_DOWN, "VEE", f"{p}n{side}", 3) for side in (1, 2)]
        self.followers = [npn(f"{prefix}F1", 1, "VCC", clock, f"{p}n1"), npn(f"{prefix}F2", 1, "VCC", clock_n, f"{p}n2")]
        self.data = [*[npn(f"{prefix}QD1{letter}", 1, q_n, d, f"{p}cd") for letter in "ABC"],
                     *[npn(f"{prefix}QD2{letter}", 1, q, d_n, f"{p}cd") for letter in "ABC"]]
        self.loads = [resistor(f"{prefix}RL1", "rppd", *LOAD, q, "VCC"), resistor(f"{prefix}RL2", "rppd", *LOAD, q_n, "VCC")]
        self.hold = [*[npn(f"{prefix}QH1{letter}", 1, q_n, q, f"{p}ch") for letter in "AB"],
                     *[npn(f"{prefix}QH2{letter}", 1, q, q_n, f"{p}ch") for letter in "AB"]]

    def half(self):
        """The latch from its tail to its data pair, left to right, without the followers."""
        return [*self.tail, *self.emitter_resistors[0], *reversed(self.emitter_resistors[1]),
                *self.pull_downs[0], *self.mirrors[0], *reversed(self.mirrors[1]), *self.pull_downs[1],
                *self.hold, *self.loads, *self.data]


# Master transparent while CK is low, slave while CK is high, so Q takes the slave's new state on the
# rising edge of CK. The slave's Q_N is the master's D, the master's outputs M and M_N the slave's data.
MASTER = Latch("M", "CK_N", "CK", "Q_N", "Q", "M", "M_N")
SLAVE = Latch("S", "CK", "CK_N", "M", "M_N", "Q", "Q_N")

# The clock lines set the layout. The four clock followers stand together in the middle, each master
# follower beside the slave follower on the same clock line, so that CK and CK_N are a few micrometres
# long. The two data pairs face them, which keeps the master-slave links short, and n1 and n2 of each
# latch carry the length from the followers to the mirrors. The slave is the master's mirror image.
FOLLOWERS = [MASTER.followers[1], SLAVE.followers[0], MASTER.followers[0], SLAVE.followers[1]]
DEVICES = [*MASTER.half(), *FOLLOWERS, *reversed(SLAVE.half())]

# the low band is full with the mirror emitter nets and the links, so the clock side goes high
HIGH = "the low band is full with the mirror emitter nets and the master-slave links"
# Neighbouring trunks whose nets swing against each other couple twice their capacitance, so each
# pair of n1, n2 and the mirror collectors keeps a free track between its lines, and the links
# alternate between master and slave, whose outputs switch at different clock edges. The
# slave's n1 takes the other track from the master's n1, because both pass the middle follower pair
APART = "a free track between trunks that swing against each other"
TRACKS = {"M": 2.1, "Q_N": 2.94, "M_N": 3.78, "Q": 4.62,
          "mcd": 8.4, "mch": 8.82, "mn1": 9.66, "mn2": 10.5,
          "scd": 8.4, "sch": 8.82, "sn1": 10.5, "sn2": 9.66}
CELL = Cell(NAME, DEVICES, ports=("CK", "CK_N", "Q", "Q_N"),
            channels={net: ("high", HIGH) for net in ("mn1", "mn2", "sn1", "sn2", "CK", "CK_N")},
            tracks={net: (track, APART) for net, track in TRACKS.items()})


def draw():
    return CELL.draw()


# logic of the Liberty view: a toggle flip-flop with no reset, which powers up with Q low
FLIP_FLOP = {"clocked_on": "CK", "next_state": "IQN"}
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}

# a legal static state
STATE = {"CK": 1, "CK_N": 0}
SWING = 0.44
