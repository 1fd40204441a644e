import json
import os
import shutil
import subprocess
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from followerclock import primitives
from followerclock.rules import LAYERS

HERE = Path(__file__).parent
CASES_FILE = HERE / "cases" / "primitives.json"
CASES = json.loads(CASES_FILE.read_text())
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
KIT_GDS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

GENERATORS = {
    "npn13G2": primitives.npn13G2,
    "rppd": primitives.rppd,
    "rsil": primitives.rsil,
    "ptap1": primitives.ptap1,
    "ntap1": primitives.ntap1,
    "via_stack": primitives.via_stack,
}

# Layers that the kit draws and the primitives leave out on purpose. The XOR must
# show exactly these layers, and only as shapes missing on our side.
PIN_REASON = "pin shapes belong to the cell that wires the device, which labels its own ports"
LEFT_OUT = {
    "npn13G2": {},
    "rppd": {(8, 2): PIN_REASON},
    "rsil": {(8, 2): PIN_REASON},
    "ptap1": {(8, 2): PIN_REASON},
    "ntap1": {(8, 2): PIN_REASON, (31, 2): PIN_REASON},
    "via_stack": {},
}

# The fixed npn13G2 in sg13g2_pr.gds is older than its PCell: its Metal1 pins stop 10 nm
# short of the rails' left ends and its Metal2 pin 5 nm short of the bottom. The primitives
# follow the PCell, so these slivers (under 0.01 um2 each) are the only difference there.
KIT_CELL_SLIVERS = {"npn13G2": {(8, 2): 0.01, (10, 2): 0.01}}

# Labels are not polygons, so the XOR skips them. The kit's TEXT labels that we leave out:
# the resistor value ("rppd r=...") and the tap net names ("sub!", "well"), which Magic
# would otherwise take as net names in a flattened cell.
LABELS_LEFT_OUT = {"rppd", "rsil", "ptap1", "ntap1"}


def cases(device):
    return [pytest.param(device, row, id=row["name"]) for row in CASES[device]]


ALL_CASES = [case for device in CASES for case in cases(device)]


@pytest.fixture(scope="session")
def kit_pcells(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so the kit's PCells cannot be drawn"
    assert (KIT / "libs.tech" / "klayout").is_dir(), f"kit not found at {KIT}"
    output = tmp_path_factory.mktemp("kit") / "pcells.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"),
               FC_CASES=str(CASES_FILE), FC_OUT=str(output))
    run = subprocess.run([klayout, "-zz", "-r", str(HERE / "kit_pcells.py")],
                         env=env, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0 and output.exists(), run.stdout[-3000:] + run.stderr[-3000:]
    layout = db.Layout()
    layout.read(str(output))
    return layout


@pytest.fixture(scope="session")
def kit_cells():
    assert KIT_GDS.exists(), f"{KIT_GDS} is missing"
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    return layout


def load(primitive, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(primitive.cell, *primitive.cell.dependencies(True))
    path = folder / f"{primitive.name}.gds"
    library.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(primitive.name)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, text.x * layout.dbu, text.y * layout.dbu))
        shapes.next()
    return found


def xor(ours, our_cell, kit, kit_cell):
    layers = set()
    for layout in (ours, kit):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layers.add((info.layer, info.datatype))
    differences = {}
    for layer in sorted(layers):
        mine = region(ours, our_cell, layer)
        theirs = region(kit, kit_cell, layer)
        if not (mine ^ theirs).is_empty():
            differences[layer] = (mine, theirs)
    return differences


def check_against(device, primitive, kit, kit_cell, folder, slivers=None):
    ours, our_cell = load(primitive, folder)
    differences = xor(ours, our_cell, kit, kit_cell)
    for layer, most in (slivers or {}).items():
        mine, theirs = differences.pop(layer, (db.Region(), db.Region()))
        area = (mine ^ theirs).area() / 1e6
        assert area <= most, f"kit XOR mismatch for {primitive.name}: {layer} differs by {area:.4f} um2"
    expected = LEFT_OUT[device]
    report = {layer: f"ours {mine.area() / 1e6:.4f} um2, kit {theirs.area() / 1e6:.4f} um2"
              for layer, (mine, theirs) in differences.items()}
    assert set(differences) == set(expected), f"kit XOR mismatch for {primitive.name}: {report}"
    for layer in expected:
        mine, _ = differences[layer]
        assert mine.is_empty(), f"kit XOR mismatch for {primitive.name}: {layer} is drawn differently"


# xor against the kit's PCells

@pytest.mark.parametrize("device, row", ALL_CASES)
def test_xor_with_kit_pcell(device, row, kit_pcells, tmp_path):
    primitive = GENERATORS[device](**row["args"])
    check_against(device, primitive, kit_pcells, kit_pcells.cell(row["name"]), tmp_path)


# xor against the fixed cells in sg13g2_pr.gds

@pytest.mark.parametrize("device, primitive", [
    ("npn13G2", lambda: primitives.npn13G2(1)),
    ("rppd", lambda: primitives.rppd(0.5, 0.5)),
    ("rsil", lambda: primitives.rsil(0.5, 0.5)),
    ("ptap1", lambda: primitives.ptap1(0.78, 0.78)),
], ids=["npn13G2", "rppd", "rsil", "ptap1"])
def test_xor_with_kit_cell(device, primitive, kit_cells, tmp_path):
    kit_cell = kit_cells.cell(device)
    assert kit_cell is not None, f"{device} missing from {KIT_GDS}"
    check_against(device, primitive(), kit_cells, kit_cell, tmp_path, KIT_CELL_SLIVERS.get(device))


# device labels

@pytest.mark.parametrize("device, row", cases("npn13G2"))
def test_npn_labels_match_kit(device, row, kit_pcells, tmp_path):
    primitive = primitives.npn13G2(**row["args"])
    ours, our_cell = load(primitive, tmp_path)
    mine = sorted(text for text, _, _ in labels(ours, our_cell, LAYERS["TEXT"]))
    theirs = sorted(text for text, _, _ in labels(kit_pcells, kit_pcells.cell(row["name"]), LAYERS["TEXT"]))
    assert mine == theirs
    for text, x, y in labels(ours, our_cell, LAYERS["TEXT"]):
        if text in primitive.terminals:
            x0, y0, x1, y1 = primitive.terminals[text].rect
            assert x0 <= x <= x1 and y0 <= y <= y1, f"label {text} lies outside its terminal"
    trans = region(ours, our_cell, LAYERS["TRANS"])
    names = [(x, y) for text, x, y in labels(ours, our_cell, LAYERS["TEXT"]) if text == "npn13G2"]
    assert names and all(trans.interacting(db.Region(db.Box(round(x * 1000) - 1, round(y * 1000) - 1,
                                                             round(x * 1000) + 1, round(y * 1000) + 1))).count()
                         for x, y in names)


@pytest.mark.parametrize("device", sorted(LABELS_LEFT_OUT))
def test_passive_labels_left_out(device, tmp_path):
    primitive = GENERATORS[device](**CASES[device][0]["args"])
    ours, our_cell = load(primitive, tmp_path)
    assert labels(ours, our_cell, LAYERS["TEXT"]) == []


# terminals

@pytest.mark.parametrize("device, row", ALL_CASES)
def test_terminals_lie_on_their_layer(device, row, tmp_path):
    primitive = GENERATORS[device](**row["args"])
    ours, our_cell = load(primitive, tmp_path)
    assert primitive.terminals
    for name, terminal in primitive.terminals.items():
        assert terminal.name == name
        x0, y0, x1, y1 = (round(v * 1000) for v in terminal.rect)
        assert x1 > x0 and y1 > y0
        box = db.Region(db.Box(x0, y0, x1, y1))
        assert (box - region(ours, our_cell, terminal.layer)).is_empty(), f"{name} is not covered by {terminal.layer}"


def test_npn_terminals():
    device = primitives.npn13G2(3)
    assert set(device.terminals) == {"C", "B", "E"}
    assert device.terminal("C").layer == LAYERS["Metal1"]
    assert device.terminal("B").layer == LAYERS["Metal1"]
    assert device.terminal("E").layer == LAYERS["Metal2"]
    assert device.terminal("C").center[1] > 0 > device.terminal("B").center[1]


def test_resistor_ends():
    for device in (primitives.rppd(0.5, 2.0), primitives.rsil(0.5, 2.0)):
        assert set(device.terminals) == {"1", "2"}
        assert device.terminal("1").rect[3] < 0 < 2.0 < device.terminal("2").rect[1]


def test_via_stack_terminals_cover_every_level():
    stack = primitives.via_stack("Activ", "Metal3", 2, 1)
    assert set(stack.terminals) == {"Activ", "Metal1", "Metal2", "Metal3"}


def test_large_via_arrays_take_the_wider_space():
    # the kit's stack widens only the column space of a 4 by 4 array; V1.b1 asks for both
    stack = primitives.via_stack("Metal1", "Metal2", 4, 4)
    cuts = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[0][1], 3))
                   for p in stack.cell.polygons if (p.layer, p.datatype) == LAYERS["Via1"]})
    xs = sorted({x for x, _ in cuts})
    ys = sorted({y for _, y in cuts})
    assert len(cuts) == 16
    assert {round(b - a, 3) for a, b in zip(xs, xs[1:])} == {0.19 + 0.29}
    assert {round(b - a, 3) for a, b in zip(ys, ys[1:])} == {0.19 + 0.29}


# names

def test_names_are_unique_per_parameter_set():
    made = [
        primitives.npn13G2(1), primitives.npn13G2(2), primitives.npn13G2(2, ring=False),
        primitives.rppd(0.5, 1.0), primitives.rppd(1.0, 0.5), primitives.rsil(0.5, 1.0),
        primitives.ptap1(0.78, 1.0), primitives.ntap1(1.0, 0.78), primitives.via_stack("Metal1", "Metal2", 1, 2),
        primitives.via_stack("Metal1", "Metal2", 2, 1), primitives.npn_ring(0, 0, 4.9, 5.31),
        primitives.npn_row([1, 2]), primitives.npn_row([2, 1]),
    ]
    names = [item.name for item in made]
    assert len(set(names)) == len(names)
    assert all(name.startswith("fc_") for name in names)
    assert primitives.rppd(0.5, 1.0) is made[3]


def test_subcells_write_together():
    library = gdstk.Library()
    for item in (primitives.npn13G2(2), primitives.rppd(0.5, 1.0), primitives.via_stack("Metal1", "Metal5", 2, 2)):
        library.add(item.cell)
    assert len({cell.name for cell in library.cells}) == 3


# shared substrate ring

def test_ring_encloses_trans_like_the_kit():
    device = primitives.npn13G2(2, ring=False)
    assert device.trans == (-2.45, -2.43, 4.3, 2.88)
    alone = primitives.npn13G2(2)
    ring = primitives.npn_ring(*device.trans)
    ring_layers = {(p.layer, p.datatype) for p in ring.cell.polygons}
    assert ring_layers == {LAYERS["pSD"], LAYERS["Activ"]}
    (x0, y0), (x1, y1) = alone.cell.bounding_box()
    (u0, v0), (u1, v1) = ring.cell.bounding_box()
    assert (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)) == (round(u0, 3), round(v0, 3), round(u1, 3), round(v1, 3))
    assert not any((p.layer, p.datatype) == LAYERS["pSD"] for p in device.cell.polygons)


def test_row_shares_one_ring(tmp_path):
    row = primitives.npn_row([1, 2, 4])
    assert set(row.terminals) == {f"{name}{index}" for name in "CBE" for index in range(3)}
    assert row.trans == (-2.45, -2.43, round(4.9 + 6.75 + 10.45 - 2.45, 3), 2.88)
    ours, our_cell = load(row, tmp_path)
    trans = region(ours, our_cell, LAYERS["TRANS"])
    assert trans.count() == 1 and trans.bbox() == db.Box(-2450, -2430, 19650, 2880)
    ring = region(ours, our_cell, LAYERS["pSD"])
    assert ring.count() == 1 and ring.holes().count() == 1 and ring.holes().bbox() == trans.bbox()
    assert (ring & trans).is_empty()
    emitters = region(ours, our_cell, LAYERS["EmWind"])
    assert emitters.count() == 7
    for index in range(3):
        assert emitters.interacting(db.Region(db.Box(*(round(v * 1000) for v in row.terminal(f"E{index}").rect)))).count() >= 1
    assert region(ours, our_cell, LAYERS["Metal2"]).count() == 3


# parameter ranges

@pytest.mark.parametrize("make, rule", [
    (lambda: primitives.npn13G2(0), "npn13G2.a"),
    (lambda: primitives.npn13G2(11), "npn13G2.a"),
    (lambda: primitives.npn13G2(2.5), "npn13G2.a"),
    (lambda: primitives.npn_row([]), "npnG2.b"),
    (lambda: primitives.npn_row([1, 12]), "npn13G2.a"),
    (lambda: primitives.rppd(0.45, 2.0), "Rppd.a"),
    (lambda: primitives.rppd(1.0, 0.4), "Rppd.e"),
    (lambda: primitives.rppd(0.503, 2.0), "grid"),
    (lambda: primitives.rsil(0.4, 2.0), "Rsil.a"),
    (lambda: primitives.rsil(1.0, 0.45), "Rsil.f"),
    (lambda: primitives.ptap1(0.5, 1.0), "tap.min"),
    (lambda: primitives.ntap1(0.78, 0.78), "NBL.a"),
    (lambda: primitives.ntap1(1.0, 0.6), "tap.min"),
    (lambda: primitives.via_stack("Metal3", "Metal2"), "layers"),
    (lambda: primitives.via_stack("nokit", "Metal2"), "layers"),
    (lambda: primitives.via_stack("Metal1", "TopMetal2"), "layers"),
    (lambda: primitives.via_stack("Metal1", "Metal2", 0, 2), "size"),
], ids=["nx0", "nx11", "nx_fraction", "row_empty", "row_nx12", "rppd_w", "rppd_l", "rppd_grid", "rsil_w", "rsil_l",
        "ptap_w", "ntap_w", "ntap_l", "via_order", "via_name", "via_top", "via_size"])
def test_out_of_range_is_refused(make, rule):
    with pytest.raises(ValueError, match=rf"^{rule.replace('.', '[.]')}:"):
        make()
