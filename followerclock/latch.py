import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from followerclock import schematic

BOLTZMANN_OVER_Q = 8.617333e-5
SCHEMATICS = Path(__file__).resolve().parent.parent / "cells"

# sweep points of benches/fc_latch_mirror_1.sp, in tenths of STEP from STEP = 0, one after the edge
# that sets each state
TRANSPARENT_HIGH = 1
STATES = {
    TRANSPARENT_HIGH: "transparent, D high",
    15: "transparent, D low",
    25: "hold Q low, D low",
    31: "hold Q low, D high",
    68: "hold Q high, D high",
    74: "hold Q high, D low",
}

# (high point, low point) of Q for the transparent state and the two hold states
SWINGS = {"transparent": (TRANSPARENT_HIGH, 15), "hold, D agrees": (68, 25), "hold, D disagrees": (74, 31)}

# a device conducts above this share of the cell's tail current
CONDUCTING = 0.01

# the library swing; a sampled row takes one swing a run, the one farthest from it
LIBRARY_SWING = 0.45

LINE = re.compile(r"^(node|current)\s+(\d+)\s+(\w+)\s+(\S*)\s*$")


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    nets: tuple
    size: int


def transistors(cell, folder=SCHEMATICS):
    """The npn13G2 of the cell's schematic, nets as collector, base and emitter.

    The schematic is read rather than the device table, because the table brings the layout code and
    gdstk with it, which add about half a second to every sampled run.
    """
    try:
        subckt = schematic.read(Path(folder, cell, f"{cell}.spice"), cell)
        return [Transistor(instance.name[1:], tuple(instance.nets[:3]), schematic.size(instance))
                for instance in subckt.instances if instance.model == "npn13G2"]
    except schematic.SchematicError as error:
        raise BenchError(str(error)) from None


@dataclass
class Stress:
    device: str
    point: int
    vce: float
    vcb: float
    vbe_reverse: float
    current: float
    nx: int
    state: str = ""

    @property
    def where(self):
        return f"{self.device}, {self.state}"


def read(text, states=STATES):
    """{point: {"node": {net: volts}, "current": {device: amperes}}} from the bench's lines."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        kind, point, name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"garbled {kind} line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"non-finite {kind} value: {line.strip()!r}")
        found.setdefault(int(point), {"node": {}, "current": {}})[kind][name] = number
    missing = sorted(set(states) - set(found))
    if missing:
        raise BenchError(f"no bench lines for points {', '.join(map(str, missing))}")
    return found


def _node(net):
    return net.lower()


def stresses(sampled, cell, temp, states=STATES):
    """V_CE, V_CB, reverse V_BE and collector current of every npn13G2 of the cell at every point.

    Devices that extraction merges or renames have no current probe. A device whose emitter net is fed
    by transistor collectors takes its share of that stage, split between the base nets by the ideal
    pair law. A device with a degenerated emitter of its own, such as a mirror beside its diode, takes
    the current of a probed device of the same Nx on its base net, scaled by the difference of their
    V_BE. Either estimate only tells a conducting device from an off one.
    """
    devices = transistors(cell)
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    rows = []
    for point, values in sorted(sampled.items()):
        nodes, currents = values["node"], values["current"]

        def volts(net):
            if _node(net) not in nodes:
                raise BenchError(f"point {point}: no voltage for net {net}")
            return nodes[_node(net)]

        def probed(device):
            return currents.get(device.name.lower())

        found = {}

        def current_of(device):
            if device.name in found:
                return found[device.name]
            _, base, emitter = device.nets
            current = probed(device)
            if current is None:
                current = _estimate(device, base, emitter)
            found[device.name] = current
            return current

        def _estimate(device, base, emitter):
            feeders = [other for other in devices if other.nets[0] == emitter and other is not device]
            if feeders:
                stage = sum(current_of(other) for other in feeders)
                siblings = [other for other in devices if other.nets[2] == emitter]
                weights = [math.exp((volts(other.nets[1]) - volts(base)) / thermal) for other in siblings]
                return stage / sum(weights)
            references = [other for other in devices if other.nets[1] == base and other.size == device.size
                          and other is not device and probed(other) is not None]
            if references:
                # same base, so the V_BE difference is that of the emitters
                offset = volts(references[0].nets[2]) - volts(emitter)
                return probed(references[0]) * math.exp(offset / thermal)
            raise BenchError(f"point {point}: {device.name} has no current probe, no stage below it and no "
                             "probed device on its base net")

        for device in devices:
            collector, base, emitter = device.nets
            rows.append(Stress(device.name, point, volts(collector) - volts(emitter), volts(collector) - volts(base),
                               volts(emitter) - volts(base), current_of(device), device.size,
                               states.get(point, "")))
    return rows


def tail_current(sampled, cell, point):
    sources = [device for device in transistors(cell) if device.nets[1] == "VB"]
    currents = sampled[point]["current"]
    missing = [device.name for device in sources if device.name.lower() not in currents]
    if not sources or missing:
        raise BenchError(f"point {point}: no current probe on the tail source {', '.join(missing) or 'of the cell'}")
    return sum(currents[device.name.lower()] for device in sources)


def conducting(rows, sampled, cell):
    tails = {point: tail_current(sampled, cell, point) for point in sampled}
    return [row for row in rows if row.current > CONDUCTING * tails[row.point]]


def swings(sampled):
    """Single-ended swings of Q and Q_N, by state."""
    found = {}
    for state, (high, low) in SWINGS.items():
        found[state] = {
            "Q": sampled[high]["node"]["q"] - sampled[low]["node"]["q"],
            "Q_N": sampled[low]["node"]["q_n"] - sampled[high]["node"]["q_n"],
        }
    return found


def balance_pct(found):
    transparent = found["transparent"]
    return max(100 * abs(found[state][output] - transparent[output]) / transparent[output]
               for state in found if state != "transparent" for output in transparent)


def device_figures(sampled, cell, temp, states=STATES):
    """The extremes of V_CE, V_CB, reverse V_BE and current per Nx, each with the device and state that set it."""
    rows = stresses(sampled, cell, temp, states)
    on = conducting(rows, sampled, cell)
    off = [row for row in rows if row not in on]
    if not on or not off:
        raise BenchError("every device conducts, or none does, so the bench states are wrong")
    extremes = {
        "vce_on_max": (max(on, key=lambda row: row.vce), lambda row: row.vce),
        "vce_on_min": (min(on, key=lambda row: row.vce), lambda row: row.vce),
        "vcb_off_max": (max(off, key=lambda row: row.vcb), lambda row: row.vcb),
        "vbe_rev_max": (max(off, key=lambda row: row.vbe_reverse), lambda row: row.vbe_reverse),
        "ic_nx_max_ma": (max(rows, key=lambda row: row.current / row.nx), lambda row: 1000 * row.current / row.nx),
    }
    return ({name: value(row) for name, (row, value) in extremes.items()},
            {name: row.where for name, (row, _) in extremes.items()})


def figures(text, cell, temp):
    """Figures of the latch bench, with the device that sets each extreme.

    The swing needs only Q and Q_N. When a device's net has no probe, the device figures are left out
    and the reason is returned with them, so that their rows fail for want of a value.
    """
    sampled = read(text)
    for point in STATES:
        for net in ("q", "q_n"):
            if net not in sampled[point]["node"]:
                raise BenchError(f"point {point}: no voltage for {net}")
    found = swings(sampled)
    every = [(value, f"{output}, {state}") for state, outputs in found.items() for output, value in outputs.items()]
    swing, place = max(every, key=lambda item: abs(item[0] - LIBRARY_SWING))
    result = {"swing_v": swing, "balance_pct": balance_pct(found)}
    where = {"swing_v": place}
    try:
        devices, places = device_figures(sampled, cell, temp)
    except BenchError as error:
        return result, where, found, str(error)
    return result | devices, where | places, found, None


def post(tool, folder, compute, grouping):
    """Run a post script's figures on the bench log in folder and print them for signoff."""
    log = Path(folder) / "run.log"
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not log.is_file():
        sys.exit(f"{tool}: no bench log {log}")
    if not math.isfinite(temp):
        sys.exit(f"{tool}: SIGNOFF_TEMP is not set")
    try:
        result, where, found, missing = compute(log.read_text(errors="replace"), temp)
    except BenchError as error:
        sys.exit(f"{tool}: {error}")
    if missing:
        print(f"device figures left out: {missing}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for name, place in where.items():
        print(f"{name} is set by {place}")
    for case, outputs in found.items():
        print(f"swing {grouping} {case}: " + ", ".join(f"{output} {value:.5f} V" for output, value in outputs.items()))


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit("usage: python3 -m followerclock.latch CELL [FOLDER]")
    cell = argv[0]
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    post("latch", folder, lambda text, temp: figures(text, cell, temp), "in the state")


if __name__ == "__main__":
    main(sys.argv[1:])
