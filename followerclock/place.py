import math
from dataclasses import dataclass

from followerclock.primitives import npn_row, rppd, rsil
from followerclock.route import Channel, Pin, assign, draw
from followerclock.row import (CHANNEL_HIGH, CHANNEL_LOW, COLUMN, HEIGHT, NPN_Y, RAIL_HALF, RESISTOR_Y, SITE_WIDTH,
                               TRACK, VB_Y, VCC_Y, VEE_Y, row_cell)
from followerclock.rules import LAYERS, NPN13G2, RULES, metal, snap

TERMINALS = {"npn13G2": ("C", "B", "E"), "rppd": ("1", "2"), "rsil": ("1", "2")}
RESISTORS = {"rppd": rppd, "rsil": rsil}

# nets that end on the rails or the VB track rather than on a channel track
FIXED = {"VEE": ("low", VEE_Y, "Metal1"), "VB": ("low", VB_Y, "Metal3"), "VCC": ("high", VCC_Y, "Metal1")}
BANDS = {"low": CHANNEL_LOW, "high": CHANNEL_HIGH}

MARGIN = 1.2
STRIP_GAP = 1.2
RING_GAP = 0.6
STRAP = 0.3

# branch and via sizes of the cell channels, the same in both bands
WIRING = Channel(tracks=CHANNEL_LOW, pitch=COLUMN)


class PlaceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One schematic instance, with npn13G2 nets as collector, base and emitter and resistor nets as lower and upper end."""
    name: str
    kind: str
    size: object
    nets: tuple

    @property
    def terminals(self):
        return dict(zip(TERMINALS[self.kind], self.nets))


def npn(name, nx, collector, base, emitter):
    return Device(name, "npn13G2", nx, (collector, base, emitter))


def resistor(name, kind, w, l, lower, upper):
    return Device(name, kind, (w, l), (lower, upper))


def parallel(prefix, count, make, *args):
    return [make(f"{prefix}{chr(65 + index)}", *args) for index in range(count)]


def series(prefix, kind, w, l, first, last, count):
    # segments from left to right, joined alternately at the top and the bottom
    ends = [first] + [f"{prefix}{index}" for index in range(1, count)] + [last]
    return [resistor(f"{prefix}{index + 1}", kind, w, l, *((ends[index], ends[index + 1]) if index % 2 == 0
                                                           else (ends[index + 1], ends[index])))
            for index in range(count)]


@dataclass
class Placed:
    device: Device
    rects: dict
    order: int


def _check_table(devices, rings):
    names = [device.name for device in devices]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise PlaceError(f"device {', '.join(doubled)} appears more than once")
    for device in devices:
        if device.kind not in TERMINALS:
            raise PlaceError(f"device {device.name} is a {device.kind!r}, which is no primitive")
        if len(device.nets) != len(TERMINALS[device.kind]):
            raise PlaceError(f"device {device.name} has {len(device.nets)} nets, a {device.kind} has "
                             f"{len(TERMINALS[device.kind])}")
    transistors = [device.name for device in devices if device.kind == "npn13G2"]
    ringed = [name for ring in rings for name in ring]
    if sorted(ringed) != sorted(transistors):
        raise PlaceError(f"the rings must hold every npn13G2 once: {sorted(set(transistors) ^ set(ringed))}")


def _columns(x0, x1):
    return [round(index * COLUMN, 6) for index in range(math.ceil(x0 / COLUMN - 1e-9), math.floor(x1 / COLUMN + 1e-9) + 1)]


def _strip_left(device, x):
    # each strip centred on a column, so a via fits on the middle of its heads
    w, _ = device.size
    centre = math.ceil((x + w / 2) / COLUMN - 1e-9) * COLUMN
    return snap(centre - w / 2)


def _runs(devices):
    # each run of npn13G2 between resistors shares one substrate ring
    runs, current = [], []
    for device in devices:
        if device.kind == "npn13G2":
            current.append(device.name)
        elif current:
            runs.append(current)
            current = []
    return runs + ([current] if current else [])


class Cell:
    def __init__(self, name, devices, rings=None, channels=None, tracks=None, ports=()):
        self.name = name
        self.devices = list(devices)
        self.ports = list(ports)
        self.rings = [list(ring) for ring in rings] if rings else _runs(self.devices)
        self.channels = self._reasoned(channels, "channel")
        self.tracks = self._reasoned(tracks, "track")
        _check_table(self.devices, self.rings)
        self.members = self.nets()
        for net, choice in self.channels.items():
            if choice not in BANDS:
                raise PlaceError(f"channel of net {net} is {choice!r}, not low or high")
        # a hand choice for a misspelt net would otherwise be dropped without a word
        for what, choices in (("channel", self.channels), ("track", self.tracks)):
            for net in choices:
                if net not in self.members:
                    raise PlaceError(f"hand {what} of net {net}, which is on no device")
        for port in self.ports:
            if port in FIXED:
                raise PlaceError(f"port {port} is a rail or the VB track, not a signal pin")
            if port not in self.members:
                raise PlaceError(f"port {port} is on no device")

    @staticmethod
    def _reasoned(choices, what):
        # every hand choice carries its reason
        chosen = {}
        for net, value in (choices or {}).items():
            if not isinstance(value, tuple) or len(value) != 2 or not str(value[1]).strip():
                raise PlaceError(f"the hand {what} of net {net} needs a reason: (value, reason)")
            chosen[net] = value[0]
        return chosen

    def nets(self):
        found = {}
        for device in self.devices:
            for terminal, net in device.terminals.items():
                found.setdefault(net, []).append((device.name, terminal))
        return found

    def _sequence(self):
        # strips and rings from left to right, a ring where its first member stands in the table
        ring_of = {name: index for index, ring in enumerate(self.rings) for name in ring}
        sequence, seen = [], set()
        for device in self.devices:
            if device.kind in RESISTORS:
                sequence.append(("strip", device))
            elif ring_of[device.name] not in seen:
                seen.add(ring_of[device.name])
                sequence.append(("ring", self.rings[ring_of[device.name]]))
        return sequence

    def draw(self):
        by_name = {device.name: device for device in self.devices}
        placements = []
        x, previous = MARGIN, None
        for kind, item in self._sequence():
            if kind == "strip":
                if previous == "ring":
                    x = snap(x + STRIP_GAP)
                left = _strip_left(item, x)
                placements.append((kind, item, left))
                x = snap(left + item.size[0] + STRIP_GAP)
            else:
                row = npn_row([by_name[name].size for name in item])
                x = snap(x + RING_GAP) if previous == "strip" else x
                left = snap(x - row.bbox()[0])
                placements.append((kind, (item, row), left))
                x = snap(left + row.bbox()[2] + RING_GAP)
            previous = kind
        last = STRIP_GAP if previous == "strip" else RING_GAP
        sites = math.ceil((x - last + MARGIN) / SITE_WIDTH - 1e-9)
        canvas = row_cell(self.name, sites)

        self.placed = {}
        for kind, item, left in placements:
            if kind == "strip":
                terminals = canvas.place(RESISTORS[item.kind](*item.size), left, RESISTOR_Y)
                self.placed[item.name] = Placed(item, terminals, len(self.placed))
                continue
            ring, row = item
            terminals = canvas.place(row, left, NPN_Y)
            for index, name in enumerate(ring):
                rects = {terminal: terminals[f"{terminal}{index}"] for terminal in TERMINALS["npn13G2"]}
                self.placed[name] = Placed(by_name[name], rects, len(self.placed))

        joined = self._straps(canvas)
        pins, fixed = self._exits(canvas, joined)
        columns = self._signal_pins(canvas, pins)
        drawn = self._route(canvas, pins, fixed)
        for port, x in columns.items():
            rect = next((x0, y0, x1, y1) for x0, y0, x1, y1, net in drawn if net == port and abs((x0 + x1) / 2 - x) < 1e-6)
            canvas.pin("Metal2", port, *rect)
        return canvas

    # local wiring

    def _straps(self, canvas):
        joined = set()
        strips = [item for item in self.placed.values() if item.device.kind in RESISTORS]
        strips.sort(key=lambda item: item.order)
        ends = {}
        for index, item in enumerate(strips):
            for terminal, net in item.device.terminals.items():
                ends.setdefault(net, []).append((index, terminal, item))

        for net, members in self.members.items():
            # series joint: two neighbouring strips' heads at the same end
            found = ends.get(net, [])
            if len(members) == 2 and len(found) == 2:
                (first, end_a, a), (second, end_b, b) = sorted(found, key=lambda entry: entry[0])
                if second == first + 1 and end_a == end_b:
                    left, right = a.rects[end_a], b.rects[end_b]
                    canvas.box("Metal1", left[0], left[1], right[2], left[3])
                    joined.update({(a.device.name, end_a), (b.device.name, end_b)})

        for item in strips:
            for terminal, net in item.device.terminals.items():
                rect = item.rects[terminal]
                if net == "VEE" and terminal == "1":
                    canvas.box("Metal1", rect[0], RAIL_HALF - 0.1, rect[2], rect[1] + 0.05)
                    joined.add((item.device.name, terminal))
                elif net == "VCC" and terminal == "2" and rect[3] > CHANNEL_HIGH[-1]:
                    canvas.box("Metal1", rect[0], rect[3] - 0.05, rect[2], HEIGHT - RAIL_HALF + 0.1)
                    joined.add((item.device.name, terminal))

        # diode strap right of the emitter metal, clear of it by M1.e
        inner = NPN13G2["emitter.metal.half_width"] + RULES["M1.e"]
        for item in self.placed.values():
            device = item.device
            if device.kind == "npn13G2" and device.nets[0] == device.nets[1]:
                base, collector = item.rects["B"], item.rects["C"]
                centre = base[0] + NPN13G2["base.metal.half_width"]
                canvas.box("Metal1", centre + inner, base[3] - 0.05, centre + inner + STRAP, collector[1] + 0.05)
        return joined

    def _channel_of(self, net):
        if net in FIXED:
            return FIXED[net][0]
        if net in self.channels:
            return self.channels[net]
        bound, votes = set(), {"low": 0, "high": 0}
        for name, terminal in self.members[net]:
            item = self.placed[name]
            rect = item.rects[terminal]
            y = (rect[1] + rect[3]) / 2
            if y < CHANNEL_LOW[-1]:
                bound.add("low")
            elif y > CHANNEL_HIGH[0]:
                bound.add("high")
            elif item.device.kind == "npn13G2" and item.device.nets[0] != item.device.nets[1] and terminal != "E":
                votes["high" if terminal == "C" else "low"] += 1
        if len(bound) == 2:
            raise PlaceError(f"net {net} has ends in both bands; no channel reaches them all")
        if bound:
            return bound.pop()
        # the low band also carries the VEE and VB drops, so a net without a lean goes high
        return "low" if votes["low"] > votes["high"] else "high"

    def _exits(self, canvas, joined):
        pins = {"low": {}, "high": {}}
        fixed = {"low": {}, "high": {}}
        for net in FIXED:
            band, y, layer = FIXED[net]
            fixed[band][net] = (y, layer)

        half = WIRING.branch_width / 2
        margin = max(half, WIRING.trunk_end)
        for item in sorted(self.placed.values(), key=lambda item: item.order):
            device = item.device
            # a net on one terminal has nothing to join, and lvs holds the schematic to it
            wanted = [(terminal, net) for terminal, net in device.terminals.items()
                      if (device.name, terminal) not in joined and not (device.kind == "npn13G2" and terminal == "C"
                                                                         and device.nets[0] == device.nets[1])
                      and (len(self.members[net]) > 1 or net in FIXED or net in self.ports)]
            if device.kind == "npn13G2":
                exits = self._npn_exits(canvas, item, wanted, margin, half)
            else:
                exits = self._resistor_exits(item, wanted, margin)
            for net, x, y, layer in exits:
                band = self._channel_of(net)
                pins[band].setdefault(net, []).append(self._pin(band, net, device.name, x, y, layer))
        return pins, fixed

    def _pin(self, band, net, name, x, y, layer):
        tracks = BANDS[band]
        other = "high" if band == "low" else "low"
        if band == "low" and y > CHANNEL_HIGH[0] or band == "high" and y < CHANNEL_LOW[-1]:
            raise PlaceError(f"net {net} of {name} at y = {y:g} um would cross the {other} channel to reach "
                             f"the {band} one; set its channel by hand")
        if y < tracks[0]:
            side = "below"
        elif y > tracks[-1]:
            side = "above"
        else:
            side = "below" if y < (tracks[0] + tracks[-1]) / 2 else "above"
        return Pin(x, y, layer, side)

    def _npn_exits(self, canvas, item, wanted, margin, half):
        rects = item.rects
        device = item.device
        inside = _columns(max(rects[name][0] for name in rects) + margin, min(rects[name][2] for name in rects) - margin)
        if len(inside) < 2:
            raise PlaceError(f"{device.name} leaves fewer than two columns for its exits")
        beside = _columns(rects["E"][2] + metal("Metal2", "e") + half, rects["E"][2] + 3 * COLUMN)
        exits = []
        jogs = 0
        for terminal, net in wanted:
            rect = rects[terminal]
            y = (rect[1] + rect[3]) / 2
            band = self._channel_of(net)
            if terminal == "E":
                exits.append((net, inside[0], y, "Metal2"))
                continue
            if device.nets[0] == device.nets[1]:
                # diode: leave from the bar that faces its channel
                rect = rects["B"] if band == "low" else rects["C"]
                exits.append((net, inside[-1], (rect[1] + rect[3]) / 2, "Metal1"))
                continue
            if (terminal == "B") == (band == "low"):
                exits.append((net, inside[-1], y, "Metal1"))
                continue
            # collector down or base up: a Metal1 jog past the emitter's Metal2, then a branch beside it
            column = beside[jogs]
            jogs += 1
            canvas.box("Metal1", rect[2] - 0.1, rect[1], column + margin, rect[3])
            exits.append((net, column, y, "Metal1"))
        return exits

    def _resistor_exits(self, item, wanted, margin):
        exits = []
        for position, (terminal, net) in enumerate(wanted):
            rect = item.rects[terminal]
            columns = _columns(rect[0] + margin, rect[2] - margin)
            if not columns:
                raise PlaceError(f"{item.device.name} is too narrow for a via on its end {terminal}")
            middle = (rect[0] + rect[2]) / 2
            if len(wanted) == 2 and len(columns) > 1:
                column = columns[0] if position == 0 else columns[-1]
            else:
                column = min(columns, key=lambda x: (abs(x - middle), x))
            exits.append((net, column, (rect[1] + rect[3]) / 2, "Metal1"))
        return exits

    def _signal_pins(self, canvas, pins):
        # a signal pin is the branch that leaves its net's trunk for the far edge of the band, on a
        # column with no other Metal2 from edge to edge, so that a router reaches it from either edge
        half = WIRING.branch_width / 2
        space = metal("Metal2", "e")
        number, datatype = LAYERS["Metal2"]
        taken = [polygon.bounding_box() for polygon in canvas.cell.get_polygons(depth=None, layer=number,
                                                                                datatype=datatype)]
        used = {pin.x for band in pins.values() for members in band.values() for pin in members}
        columns = {}
        for port in self.ports:
            band = self._channel_of(port)
            exits = pins[band].get(port, [])
            if not exits:
                raise PlaceError(f"port {port} has no exit into the {band} channel")
            centre = sum(pin.x for pin in exits) / len(exits)
            free = []
            for x in _columns(MARGIN, canvas.width - MARGIN):
                if any(abs(x - other) < COLUMN - 1e-6 for other in used):
                    continue
                if any(x - half - space < x1 and x0 < x + half + space for (x0, _), (x1, _) in taken):
                    continue
                free.append(x)
            if not free:
                raise PlaceError(f"no free Metal2 column for the pin of port {port}")
            x = min(free, key=lambda column: (abs(column - centre), column))
            used.add(x)
            tracks = BANDS[band]
            y, side = (tracks[-1] + TRACK / 2, "above") if band == "high" else (tracks[0] - TRACK / 2, "below")
            pins[band][port].append(Pin(x, y, "Metal2", side))
            columns[port] = x
        return columns

    # channels

    def _route(self, canvas, pins, fixed):
        space = metal("Metal1", "e")
        number, datatype = LAYERS["Metal1"]
        shapes = [polygon.bounding_box() for polygon in canvas.cell.get_polygons(depth=None, layer=number,
                                                                                  datatype=datatype)]
        obstacles = []
        for item in self.placed.values():
            if item.device.kind == "npn13G2":
                x0, y0, x1, y1 = item.rects["E"]
                obstacles.append((x0, y0, x1, y1, item.device.nets[2]))
        half = WIRING.trunk_width / 2
        drawn = []
        for band in ("low", "high"):
            blocked = {}
            for track in BANDS[band]:
                for (x0, y0), (x1, y1) in shapes:
                    if y0 < track + half + space and track - half - space < y1:
                        blocked.setdefault(track, []).append((x0 - space, x1 + space))
            hand = {net: track for net, track in self.tracks.items() if net in pins[band]}
            channel = Channel(tracks=BANDS[band], pitch=COLUMN, blocked=blocked, obstacles=obstacles + drawn)
            present = {net: value for net, value in fixed[band].items() if net in pins[band]}
            assigned = assign(channel, pins[band], fixed=present, hand=hand)
            branches = draw(canvas, channel, pins[band], assigned, fixed=present)
            drawn += [(x0, y0, x1, y1, net) for net, (x0, y0, x1, y1) in branches]

            # inner nets carry their schematic names, so that benches can probe them
            for net, track in assigned.items():
                if net not in self.ports:
                    xs = [pin.x for pin in pins[band][net]]
                    canvas.label(channel.trunk, net, snap((min(xs) + max(xs)) / 2), track)
        return drawn
