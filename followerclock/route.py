import math
from dataclasses import dataclass, field

from followerclock.primitives import METALS, via_stack
from followerclock.rules import GRID, WIDE_RUN, metal, snap

SIDES = ("above", "below")
EPSILON = 1e-6


class RouteError(ValueError):
    pass


def branch_via(layer, branch):
    # one cut, end caps along the wire on each side: along x on the track or bar, along y on the branch
    bottom, top = sorted((layer, branch), key=METALS.index)
    return via_stack(bottom, top, 1, 1, caps={layer: "x", branch: "y"})


@dataclass(frozen=True)
class Pin:
    """A terminal that a branch leaves, lying on the given side (above or below) of its net's track."""
    x: float
    y: float
    layer: str
    side: str


@dataclass(frozen=True)
class _Pin:
    net: str
    x: float
    y: float
    layer: str
    side: str


@dataclass
class Channel:
    tracks: tuple
    pitch: float
    origin: float = 0.0
    trunk: str = "Metal1"
    branch: str = "Metal2"
    # track y -> (x0, x1) spans that no trunk metal may touch
    blocked: dict = field(default_factory=dict)
    # (x0, y0, x1, y1, net) on the branch layer; net None blocks every net
    obstacles: list = field(default_factory=list)

    def via(self):
        return branch_via(self.trunk, self.branch)

    @property
    def trunk_width(self):
        _, y0, _, y1 = self.via().terminals[self.trunk].rect
        return y1 - y0

    @property
    def trunk_end(self):
        x0, _, x1, _ = self.via().terminals[self.trunk].rect
        return (x1 - x0) / 2

    @property
    def plate(self):
        _, y0, _, y1 = self.via().terminals[self.branch].rect
        return (y1 - y0) / 2

    @property
    def branch_width(self):
        # neighbouring branches may run side by side for long, so they keep the wide-line space
        width = snap(self.pitch - metal(self.branch, "e"))
        x0, _, x1, _ = self.via().terminals[self.branch].rect
        if width < x1 - x0:
            raise RouteError(f"a column pitch of {self.pitch} um leaves no room for a {self.branch} branch")
        return width

    @property
    def clearance(self):
        # two branches of different nets in one column, via plate to via plate
        return 2 * self.plate + metal(self.branch, "b")

    def column(self, pin):
        steps = (pin.x - self.origin) / self.pitch
        if abs(steps - round(steps)) > 1e-6:
            raise RouteError(f"pin of net {pin.net} at x = {pin.x:g} um is off the {self.pitch:g} um column grid")
        return round(steps)


def _pins_by_net(channel, nets, fixed):
    named = {}
    for net in sorted(nets):
        members = nets[net]
        if not members:
            raise RouteError(f"net {net} has no pins")
        if net not in fixed and len(members) < 2:
            raise RouteError(f"net {net} has one pin, and a channel net joins two or more")
        named[net] = []
        for pin in members:
            pin = _Pin(net, pin.x, pin.y, pin.layer, pin.side)
            if pin.side not in SIDES:
                raise RouteError(f"pin of net {net} has side {pin.side!r}, not above or below")
            if pin.layer not in METALS:
                raise RouteError(f"pin of net {net} is on {pin.layer!r}, which is no metal")
            channel.column(pin)
            named[net].append(pin)
    stray = sorted(set(fixed) - set(nets))
    if stray:
        raise RouteError(f"fixed net {', '.join(stray)} has no pins")
    return named


def _span(channel, members):
    xs = [pin.x for pin in members]
    return (min(xs) - channel.trunk_end, max(xs) + channel.trunk_end)


def _constraints(channel, nets, fixed):
    """Vertical constraints (upper net, lower net) and track bounds from pins that share a column."""
    clear = channel.clearance
    above = {}
    low = {net: float("-inf") for net in nets}
    high = {net: float("inf") for net in nets}
    for net, members in nets.items():
        if net in fixed:
            continue
        for pin in members:
            if pin.side == "above":
                high[net] = min(high[net], pin.y)
            else:
                low[net] = max(low[net], pin.y)

    columns = {}
    for net, members in nets.items():
        for pin in members:
            columns.setdefault(channel.column(pin), []).append(pin)

    for column, members in sorted(columns.items()):
        members.sort(key=lambda pin: (-pin.y, pin.net))
        for index, upper in enumerate(members):
            for lower in members[index + 1:]:
                if upper.net == lower.net:
                    continue
                where = f"column x = {upper.x:g} um"
                if abs(upper.y - lower.y) < clear:
                    raise RouteError(f"pins of nets {' and '.join(sorted((upper.net, lower.net)))} meet at {where}")
                fixed_upper, fixed_lower = upper.net in fixed, lower.net in fixed
                if fixed_upper and fixed_lower:
                    low_a, high_a = sorted((upper.y, fixed[upper.net][0]))
                    low_b, high_b = sorted((lower.y, fixed[lower.net][0]))
                    if high_b + clear > low_a and high_a + clear > low_b:
                        raise RouteError(f"fixed nets {upper.net} and {lower.net} cross at {where}")
                elif fixed_upper:
                    target = fixed[upper.net][0]
                    if target < upper.y:
                        if target - clear < lower.y:
                            raise RouteError(f"net {upper.net} runs through the pin of net {lower.net} at {where}")
                    elif lower.side == "below":
                        high[lower.net] = min(high[lower.net], upper.y - clear)
                elif fixed_lower:
                    target = fixed[lower.net][0]
                    if target > lower.y:
                        if target + clear > upper.y:
                            raise RouteError(f"net {lower.net} runs through the pin of net {upper.net} at {where}")
                    elif upper.side == "above":
                        low[upper.net] = max(low[upper.net], lower.y + clear)
                elif upper.side == "above" and lower.side == "below":
                    above.setdefault(upper.net, set()).add(lower.net)
                elif upper.side == "above":
                    low[upper.net] = max(low[upper.net], lower.y + clear)
                elif lower.side == "below":
                    high[lower.net] = min(high[lower.net], upper.y - clear)
    return above, low, high


def _cycle(above, nets):
    state = {}
    path = []

    def visit(net):
        state[net] = "open"
        path.append(net)
        for lower in sorted(above.get(net, ())):
            if state.get(lower) == "open":
                return path[path.index(lower):]
            if lower not in state:
                found = visit(lower)
                if found:
                    return found
        state[net] = "done"
        path.pop()
        return None

    for net in sorted(nets):
        if net not in state:
            found = visit(net)
            if found:
                return found
    return None


def _blocked(channel, track, span):
    for y, spans in channel.blocked.items():
        if abs(y - track) < 1e-6 and any(x0 < span[1] and span[0] < x1 for x0, x1 in spans):
            return True
    return False


def assign(channel, nets, fixed=None, hand=None):
    """Track y of every net by the left-edge method, taking tracks from the top down.

    nets maps a net to its pins; fixed maps a net to (y, layer) of a shape that its branches end on
    instead of a track; hand maps a net to its track y.
    """
    fixed = dict(fixed or {})
    hand = dict(hand or {})
    nets = _pins_by_net(channel, nets, fixed)
    routed = {net: members for net, members in nets.items() if net not in fixed}
    above, low, high = _constraints(channel, nets, fixed)

    cycle = _cycle(above, routed)
    if cycle:
        raise RouteError(f"cyclic constraint among nets {', '.join(cycle)}: no track order exists")

    spacing = metal(channel.trunk, "b")
    spans = {net: _span(channel, members) for net, members in routed.items()}
    tracks = sorted(channel.tracks, reverse=True)
    placed = {}

    def fits(net, track):
        if not low[net] < track < high[net]:
            return False
        if _blocked(channel, track, spans[net]):
            return False
        for other, taken in placed.items():
            if taken == track and spans[other][0] < spans[net][1] + spacing and spans[net][0] < spans[other][1] + spacing:
                return False
        return True

    for net, track in sorted(hand.items()):
        if net not in routed:
            raise RouteError(f"hand track for net {net}, which is no channel net here")
        matches = [candidate for candidate in tracks if abs(track - candidate) < 1e-6]
        if not matches or not fits(net, matches[0]):
            raise RouteError(f"hand track y = {track:g} um of net {net} is not a free track of the channel")
        placed[net] = matches[0]

    order = sorted((net for net in routed if net not in placed), key=lambda net: (spans[net][0], net))
    for track in tracks:
        for net in order:
            if net in placed:
                continue
            uppers = [upper for upper, lowers in above.items() if net in lowers]
            if any(upper not in placed or placed[upper] - track < channel.clearance - 1e-9 for upper in uppers):
                continue
            if fits(net, track):
                placed[net] = track

    missing = sorted(net for net in routed if net not in placed)
    if missing:
        raise RouteError(f"channel of {len(tracks)} tracks is too narrow: no track for net {', '.join(missing)}")
    for upper, lowers in above.items():
        for lower in lowers:
            if placed[upper] - placed[lower] < channel.clearance - 1e-9:
                raise RouteError(f"net {upper} must run above net {lower} and does not")
    return placed


def _branches(channel, pins, tracks, fixed):
    least = math.ceil(metal(channel.branch, "d") / channel.branch_width / GRID - 1e-6) * GRID
    half = channel.branch_width / 2
    shapes = []
    for pin in pins:
        target = fixed[pin.net][0] if pin.net in fixed else tracks[pin.net]
        low, high = sorted((pin.y, target))
        low, high = low - channel.plate, high + channel.plate
        if high - low < least:
            middle = (low + high) / 2
            low, high = middle - least / 2, middle + least / 2
        shapes.append((pin, (pin.x - half, low, pin.x + half, high)))
    return shapes


def _too_close(layer, a, b):
    # gap and parallel run of two rectangles, judged against the space and the wide-line space
    gap_x = max(a[0] - b[2], b[0] - a[2])
    gap_y = max(a[1] - b[3], b[1] - a[3])
    if gap_x < 0 and gap_y < 0:
        return True
    gap, run = (gap_x, min(a[3], b[3]) - max(a[1], b[1])) if gap_x >= 0 else (gap_y, min(a[2], b[2]) - max(a[0], b[0]))
    space = metal(layer, "e") if run > WIDE_RUN else metal(layer, "b")
    return gap < space - EPSILON


def _check(channel, branches):
    for index, (pin, rect) in enumerate(branches):
        for other, near in branches[index + 1:]:
            if other.net != pin.net and _too_close(channel.branch, rect, near):
                raise RouteError(f"branches of nets {pin.net} and {other.net} come too close at x = {pin.x:g} um")
        for x0, y0, x1, y1, net in channel.obstacles:
            if net != pin.net and _too_close(channel.branch, rect, (x0, y0, x1, y1)):
                raise RouteError(f"branch of net {pin.net} at x = {pin.x:g} um runs into {channel.branch} of "
                                 f"{'net ' + net if net else 'a device'}")


def draw(canvas, channel, nets, tracks, fixed=None):
    fixed = dict(fixed or {})
    nets = _pins_by_net(channel, nets, fixed)
    pins = [pin for net in sorted(nets) for pin in nets[net]]
    branches = _branches(channel, pins, tracks, fixed)
    _check(channel, branches)

    half = channel.trunk_width / 2
    for net, track in sorted(tracks.items()):
        x0, x1 = _span(channel, nets[net])
        canvas.box(channel.trunk, x0, track - half, x1, track + half)

    vias = set()
    for pin, rect in branches:
        canvas.box(channel.branch, *rect)
        if pin.net in fixed:
            target, layer = fixed[pin.net]
        else:
            target, layer = tracks[pin.net], channel.trunk
        for y, other in ((target, layer), (pin.y, pin.layer)):
            if other != channel.branch and (pin.x, y, other) not in vias:
                vias.add((pin.x, y, other))
                canvas.place(branch_via(other, channel.branch), pin.x, y)
    return [(pin.net, rect) for pin, rect in branches]


def route(canvas, channel, nets, fixed=None, hand=None):
    tracks = assign(channel, nets, fixed, hand)
    draw(canvas, channel, nets, tracks, fixed)
    return tracks
