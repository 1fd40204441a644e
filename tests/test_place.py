import pytest

from followerclock.place import Cell, Device, PlaceError, npn, parallel, resistor, series
from followerclock.row import CHANNEL_HIGH, CHANNEL_LOW
from followerclock.rules import LAYERS

PAIR = [
    resistor("RL", "rppd", 1.0, 2.0, "VEE", "OUT"),
    npn("QA", 1, "OUT", "IN", "VEE"),
    npn("QB", 1, "IN", "IN", "VEE"),
    resistor("RF", "rppd", 1.0, 2.0, "VEE", "IN"),
]


def metal(canvas, layer):
    return [polygon.bounding_box() for polygon in canvas.cell.get_polygons(depth=None)
            if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def test_series_alternates_its_joints():
    chain = series("RA", "rppd", 1.0, 2.0, "T", "B", 3)
    assert [device.name for device in chain] == ["RA1", "RA2", "RA3"]
    assert [device.nets for device in chain] == [("T", "RA1"), ("RA2", "RA1"), ("RA2", "B")]


def test_parallel_names_by_letter():
    assert [device.name for device in parallel("QM", 3, npn, 1, "C", "B", "E")] == ["QMA", "QMB", "QMC"]


def test_small_cell_is_drawn_with_one_track_per_net():
    canvas = Cell("probe", PAIR).draw()
    tracks = {round((y0 + y1) / 2, 3) for (x0, y0), (x1, y1) in metal(canvas, "Metal1")
              if abs(y1 - y0 - 0.21) < 1e-6}
    assert len(tracks & set(CHANNEL_LOW + CHANNEL_HIGH)) == 2


def test_hand_choice_needs_a_reason():
    with pytest.raises(PlaceError, match="hand channel of net IN needs a reason"):
        Cell("probe", PAIR, channels={"IN": "low"})
    with pytest.raises(PlaceError, match="hand track of net IN needs a reason"):
        Cell("probe", PAIR, tracks={"IN": (4.62, " ")})


def test_hand_channel_must_be_low_or_high():
    with pytest.raises(PlaceError, match="channel of net IN is 'middle'"):
        Cell("probe", PAIR, channels={"IN": ("middle", "a reason")})


def test_hand_choice_for_a_net_on_no_device_fails():
    with pytest.raises(PlaceError, match="hand track of net INX, which is on no device"):
        Cell("probe", PAIR, tracks={"INX": (CHANNEL_LOW[0], "probe")})
    with pytest.raises(PlaceError, match="hand channel of net INX, which is on no device"):
        Cell("probe", PAIR, channels={"INX": ("low", "probe")})


def test_hand_track_is_kept():
    canvas = Cell("probe", PAIR, tracks={"IN": (CHANNEL_LOW[0], "probe")}).draw()
    assert any(abs((y0 + y1) / 2 - CHANNEL_LOW[0]) < 1e-6 for (x0, y0), (x1, y1) in metal(canvas, "Metal1"))


def test_doubled_name_fails():
    with pytest.raises(PlaceError, match="device QA appears more than once"):
        Cell("probe", PAIR + [npn("QA", 1, "OUT", "IN", "VEE")])


def test_unknown_primitive_and_wrong_net_count_fail():
    with pytest.raises(PlaceError, match="no primitive"):
        Cell("probe", PAIR + [resistor("RX", "rhigh", 1.0, 2.0, "A", "B")])
    with pytest.raises(PlaceError, match="QX has 2 nets, a npn13G2 has 3"):
        Cell("probe", PAIR + [Device("QX", "npn13G2", 1, ("A", "B"))])


def test_rings_must_hold_every_transistor_once():
    with pytest.raises(PlaceError, match="rings must hold every npn13G2 once"):
        Cell("probe", PAIR, rings=[["QA"]])
    with pytest.raises(PlaceError, match="rings must hold every npn13G2 once"):
        Cell("probe", PAIR, rings=[["QA", "QB"], ["QB"]])


def test_pin_that_would_cross_the_other_channel_fails():
    # the upper head of a long strip lies over the high band, and the hand choice sends its net low
    devices = [resistor("RT", "rppd", 1.0, 9.3, "VEE", "IN")] + PAIR[1:3]
    with pytest.raises(PlaceError, match="net IN of RT at y = 11.33 um would cross the high channel"):
        Cell("probe", devices, channels={"IN": ("low", "probe")}).draw()


def test_net_with_ends_under_and_over_the_bands_fails():
    devices = [resistor("RT", "rppd", 1.0, 9.3, "VEE", "IN"), resistor("RU", "rppd", 1.0, 2.0, "IN", "VEE")]
    with pytest.raises(PlaceError, match="net IN has ends in both bands"):
        Cell("probe", devices + PAIR[1:3]).draw()


def test_net_leans_to_the_band_its_ends_lie_in():
    # OUT joins a collector, which leans high, and a resistor head in the low band, which binds it low
    cell = Cell("probe", PAIR)
    cell.draw()
    assert cell._channel_of("OUT") == "low"
    assert cell._channel_of("VCC") == "high"


def labels(canvas):
    return {label.text: (label.layer, label.texttype, label.origin) for label in canvas.cell.get_labels()}


def test_table_order_sets_strips_and_rings_left_to_right():
    # a strip between two transistors splits them into two rings
    devices = [PAIR[0], PAIR[1], resistor("RF", "rppd", 1.0, 2.0, "VEE", "IN"), PAIR[2]]
    cell = Cell("probe", devices)
    assert cell.rings == [["QA"], ["QB"]]
    cell.draw()
    left = {name: item.rects[next(iter(item.rects))][0] for name, item in cell.placed.items()}
    assert left["RL"] < left["QA"] < left["RF"] < left["QB"]


def test_signal_pin_is_a_labelled_branch_on_a_free_column():
    canvas = Cell("probe", PAIR, ports=("OUT",)).draw()
    name, layer, (x0, y0, x1, y1) = next(port for port in canvas.ports if port[0] == "OUT")
    assert layer == "Metal2" and y0 < CHANNEL_LOW[-1]
    assert labels(canvas)["OUT"][:2] == LAYERS["Metal2.text"]

    # no other Metal2 shares its column anywhere in the cell
    others = [box for box in metal(canvas, "Metal2") if box[0][0] < x1 and x0 < box[1][0]
              and not (box[0][1] >= y0 - 1e-6 and box[1][1] <= y1 + 1e-6)]
    assert not others


def test_port_must_be_a_signal_on_a_device():
    with pytest.raises(PlaceError, match="port VCC is a rail or the VB track"):
        Cell("probe", PAIR, ports=("VCC",))
    with pytest.raises(PlaceError, match="port NOWHERE is on no device"):
        Cell("probe", PAIR, ports=("NOWHERE",))


def test_inner_nets_are_labelled_on_their_trunks():
    canvas = Cell("probe", PAIR).draw()
    found = labels(canvas)
    assert found["IN"][:2] == LAYERS["Metal1.text"] and found["OUT"][:2] == LAYERS["Metal1.text"]
    assert round(found["IN"][2][1], 3) in {round(track, 3) for track in CHANNEL_LOW + CHANNEL_HIGH}


def test_net_on_one_terminal_is_left_unwired():
    devices = PAIR + [npn("QC", 1, "SPARE", "IN", "VEE")]
    canvas = Cell("probe", devices).draw()
    assert "SPARE" not in labels(canvas)
