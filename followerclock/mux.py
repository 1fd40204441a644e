import os
import sys

from followerclock.latch import LIBRARY_SWING, BenchError, device_figures, post, read

CELL = "fc_mux2_1"

# sweep points of benches/fc_mux2_1.sp, in tenths of STEP from STEP = 0, four after the edge that
# sets each state
STATES = {
    8: "A selected, A high, B low",
    18: "A selected, A high, B high",
    28: "A selected, A low, B high",
    38: "A selected, A low, B low",
    48: "B selected, B low, A low",
    58: "B selected, B low, A high",
    68: "B selected, B high, A high",
    78: "B selected, B high, A low",
}

# (high point, low point) of Y for the selected input, with the other input held at one level
SWINGS = {
    "A selected, B low": (8, 38),
    "A selected, B high": (18, 28),
    "B selected, A low": (78, 48),
    "B selected, A high": (68, 58),
}


def swings(sampled):
    """Single-ended swings of Y and Y_N, by selection and the level of the other input."""
    found = {}
    for case, (high, low) in SWINGS.items():
        found[case] = {
            "Y": sampled[high]["node"]["y"] - sampled[low]["node"]["y"],
            "Y_N": sampled[low]["node"]["y_n"] - sampled[high]["node"]["y_n"],
        }
    return found


def figures(text, temp, cell=CELL):
    """Figures of the mux bench, with the device or output that sets each extreme.

    The swing is the one farthest from the library swing, the middle of the swing row's window, so
    that the worst of either end is judged. The device figures are left out, with the reason, when
    a net or probe is missing, so that their rows fail for want of a value.
    """
    sampled = read(text, STATES)
    for point in STATES:
        for net in ("y", "y_n"):
            if net not in sampled[point]["node"]:
                raise BenchError(f"point {point}: no voltage for {net}")
    found = swings(sampled)
    every = [(value, f"{output}, {case}") for case, outputs in found.items() for output, value in outputs.items()]
    swing, place = max(every, key=lambda item: abs(item[0] - LIBRARY_SWING))
    result, where = {"swing_v": swing}, {"swing_v": place}
    try:
        devices, places = device_figures(sampled, cell, temp, STATES)
    except BenchError as error:
        return result, where, found, str(error)
    return result | devices, where | places, found, None


def main(argv):
    if len(argv) > 1:
        sys.exit("usage: python3 -m followerclock.mux [FOLDER]")
    post("mux", argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."), figures, "with")


if __name__ == "__main__":
    main(sys.argv[1:])
