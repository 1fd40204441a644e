import gdstk
import pytest

from followerclock.layout import Canvas
from followerclock.route import Channel, Pin, RouteError, assign, route
from followerclock.rules import LAYERS

PITCH = 0.48
TRACKS = (2.1, 2.52, 2.94, 3.36, 3.78)


def channel(tracks=TRACKS, **options):
    return Channel(tracks=tracks, pitch=PITCH, **options)


def top(column, y=5.0):
    return Pin(column * PITCH, y, "Metal1", "above")


def bottom(column, y=1.0):
    return Pin(column * PITCH, y, "Metal1", "below")


def boxes(canvas, layer):
    return [polygon.bounding_box() for polygon in canvas.cell.get_polygons(depth=None)
            if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def test_overlapping_nets_take_two_tracks_in_either_order():
    first = {"A": [top(0), top(3)], "B": [top(2), top(5)]}
    second = dict(reversed(list(first.items())))
    tracks = assign(channel(), first)
    assert tracks["A"] != tracks["B"]
    assert assign(channel(), second) == tracks


def test_nets_apart_share_the_top_track():
    tracks = assign(channel(), {"A": [top(0), top(2)], "B": [top(3), top(5)]})
    assert tracks == {"A": 3.78, "B": 3.78}


def test_vertical_constraint_orders_tracks_in_either_order():
    # A drops into column 4 from above where B rises from below, so A runs higher
    nets = {"B": [bottom(4), bottom(8)], "A": [top(0), top(4)]}
    for order in (nets, dict(reversed(list(nets.items())))):
        tracks = assign(channel(), order)
        assert tracks["A"] > tracks["B"]


def test_cyclic_constraint_names_the_nets():
    nets = {"A": [top(0), bottom(2)], "B": [bottom(0), top(2)]}
    with pytest.raises(RouteError, match="cyclic constraint among nets A, B"):
        assign(channel(), nets)


def test_channel_one_track_too_narrow():
    nets = {"A": [top(0), top(6)], "B": [top(1), top(7)], "C": [top(2), top(8)]}
    assert len(set(assign(channel(TRACKS[:3]), nets).values())) == 3
    with pytest.raises(RouteError, match="too narrow: no track for net C"):
        assign(channel(TRACKS[:2]), nets)


def test_pin_off_the_column_grid():
    with pytest.raises(RouteError, match="pin of net A at x = 0.5 um is off the 0.48 um column grid"):
        assign(channel(), {"A": [top(0), Pin(0.5, 5.0, "Metal1", "above")]})


def test_empty_net():
    with pytest.raises(RouteError, match="net B has no pins"):
        assign(channel(), {"A": [top(0), top(2)], "B": []})


def test_net_of_one_pin():
    with pytest.raises(RouteError, match="net A has one pin"):
        assign(channel(), {"A": [top(0)]})


def test_pin_side_must_be_above_or_below():
    with pytest.raises(RouteError, match="side 'left'"):
        assign(channel(), {"A": [top(0), Pin(PITCH, 5.0, "Metal1", "left")]})


def test_blocked_track_is_passed_over():
    blocked = {3.78: [(-1.0, 0.2)]}
    tracks = assign(channel(blocked=blocked), {"A": [top(0), top(2)], "B": [top(4), top(6)]})
    assert tracks == {"A": 3.36, "B": 3.78}


def test_hand_track_is_kept_and_a_blocked_one_refused():
    nets = {"A": [top(0), top(2)]}
    assert assign(channel(), nets, hand={"A": 2.52}) == {"A": 2.52}
    with pytest.raises(RouteError, match="hand track y = 3.78 um of net A is not a free track"):
        assign(channel(blocked={3.78: [(0, 1)]}), nets, hand={"A": 3.78})
    with pytest.raises(RouteError, match="hand track y = 2.6 um of net A is not a free track"):
        assign(channel(), nets, hand={"A": 2.6})


def test_track_stays_on_the_pins_side():
    # a pin below the channel at 3.0 keeps its net off the tracks at and under it
    tracks = assign(channel(), {"A": [bottom(0, 3.0), top(2)]})
    assert tracks["A"] == 3.78
    with pytest.raises(RouteError, match="no track for net A"):
        assign(channel(), {"A": [bottom(0, 3.9), top(2, 3.9)]})


def test_fixed_net_through_a_pin_of_another_net():
    # VEE drops from 5.0 to the rail at 0.42 across the pin of A at 1.0 in the same column
    nets = {"VEE": [top(0)], "A": [bottom(0), bottom(3)]}
    with pytest.raises(RouteError, match="net VEE runs through the pin of net A"):
        assign(channel(), nets, fixed={"VEE": (0.42, "Metal1")})


def test_fixed_net_without_pins():
    with pytest.raises(RouteError, match="fixed net VEE has no pins"):
        assign(channel(), {"A": [top(0), top(2)]}, fixed={"VEE": (0.42, "Metal1")})


def test_pins_of_two_nets_on_one_spot():
    with pytest.raises(RouteError, match="pins of nets A and B meet"):
        assign(channel(), {"A": [top(0), top(2)], "B": [top(0, 5.1), top(4)]})


def test_drawn_channel_has_trunks_branches_and_vias():
    canvas = Canvas("probe")
    nets = {"A": [top(0), top(4)], "B": [bottom(2), bottom(6)], "VEE": [top(8)]}
    tracks = route(canvas, channel(), nets, fixed={"VEE": (0.42, "Metal1")})
    trunks = boxes(canvas, "Metal1")
    assert any(abs((y0 + y1) / 2 - tracks["A"]) < 1e-6 and x0 < 0 and x1 > 4 * PITCH for (x0, y0), (x1, y1) in trunks)
    branches = [box for box in boxes(canvas, "Metal2") if box[1][1] - box[0][1] > 1.0]
    assert sorted(round((x0 + x1) / 2, 3) for (x0, _), (x1, _) in branches) == [0, 0.96, 1.92, 2.88, 3.84]
    cuts = boxes(canvas, "Via1")
    # one via at each pin and one where each branch meets its track or the rail
    assert len(cuts) == 2 * 5


def test_branch_into_an_obstacle_is_refused():
    obstacle = (-0.3, 4.0, 0.3, 4.5, None)
    with pytest.raises(RouteError, match="branch of net A at x = 0 um runs into Metal2 of a device"):
        route(Canvas("probe"), channel(obstacles=[obstacle]), {"A": [top(0), top(2)]})
    route(Canvas("probe"), channel(obstacles=[(-0.3, 4.0, 0.3, 4.5, "A")]), {"A": [top(0), top(2)]})


def test_branches_too_close_are_refused():
    # a Metal2 pin half a pitch beside another net is off the grid, so use a pitch that the grid allows
    narrow = Channel(tracks=TRACKS, pitch=0.24)
    with pytest.raises(RouteError, match="no room for a Metal2 branch"):
        route(Canvas("probe"), narrow, {"A": [Pin(0, 5.0, "Metal1", "above"), Pin(0.48, 5.0, "Metal1", "above")]})


def test_written_channel_reads_back(tmp_path):
    canvas = Canvas("probe")
    route(canvas, channel(), {"A": [top(0), top(4)], "B": [top(2), top(6)]})
    canvas.write(tmp_path / "probe.gds")
    cell = [cell for cell in gdstk.read_gds(str(tmp_path / "probe.gds")).cells if cell.name == "probe"][0]
    assert cell.get_polygons()


def test_block_channel_runs_trunks_on_metal3():
    canvas = Canvas("probe")
    pins = {"A": [Pin(0, 5.0, "Metal2", "above"), Pin(4 * PITCH, 0.0, "Metal2", "below")]}
    route(canvas, Channel(tracks=TRACKS, pitch=PITCH, trunk="Metal3"), pins)
    assert len(boxes(canvas, "Via2")) == 2 and not boxes(canvas, "Via1")
    assert any(abs(y1 - y0 - 0.2) < 1e-6 for (x0, y0), (x1, y1) in boxes(canvas, "Metal3"))
