import gdstk
import pytest

from followerclock.cells import fc_bias_1
from followerclock.layout import Canvas
from followerclock.lef import LefError, abstract, read_cell, write_lef
from followerclock.row import HEIGHT, SITE_WIDTH, VB_WIDTH, VB_Y, TRACK, row_cell, site_lef
from followerclock.rules import LAYERS

PORTS = {
    "VCC": ("INOUT", "POWER", "positive supply"),
    "VEE": ("INOUT", "GROUND", "negative supply"),
    "VB": ("OUTPUT", "SIGNAL", "tail bias"),
}


def shapes(cell, layer, datatype=0):
    return [polygon.bounding_box() for polygon in cell.get_polygons()
            if (polygon.layer, polygon.datatype) == (layer, datatype)]


def written(canvas, tmp_path):
    path = tmp_path / f"{canvas.cell.name}.gds"
    canvas.write(path)
    return read_cell(path, canvas.cell.name)


# row template

def test_height_is_a_whole_number_of_metal1_pitches():
    assert abs(HEIGHT / TRACK - round(HEIGHT / TRACK)) < 1e-9


def test_row_cell_has_rails_vb_track_and_boundary():
    canvas = row_cell("probe", 4)
    boxes = shapes(canvas.cell, *LAYERS["Metal3"])
    assert len(boxes) == 1
    (x0, y0), (x1, y1) = boxes[0]
    assert (x0, x1) == (0, 4 * SITE_WIDTH)
    assert y0 == pytest.approx(VB_Y - VB_WIDTH / 2) and y1 == pytest.approx(VB_Y + VB_WIDTH / 2)
    assert shapes(canvas.cell, *LAYERS["prBoundary.boundary"]) == [((0, 0), (4 * SITE_WIDTH, HEIGHT))]
    assert {name for name, _, _ in canvas.ports} == {"VCC", "VEE", "VB"}


def test_row_cell_of_one_site_is_refused():
    with pytest.raises(ValueError, match="at least 2 sites"):
        row_cell("probe", 1)


def test_site_lef_names_site_and_size():
    text = site_lef()
    assert "SITE fc_site" in text and f"SIZE 0.48 BY {HEIGHT:.2f}" in text


def test_non_manhattan_wire_is_refused():
    with pytest.raises(ValueError, match="not manhattan"):
        Canvas("probe").wire("Metal1", [(0, 0), (1, 1)], 0.2)


# lef writer

def test_abstract_of_a_row_cell(tmp_path):
    canvas = row_cell("probe", 4)
    canvas.box("Metal2", 0.5, 3, 0.8, 5)
    (width, height), pins, obstructions = abstract(written(canvas, tmp_path), PORTS)
    assert (round(width, 3), round(height, 3)) == (1.92, HEIGHT)
    assert set(pins) == {"VCC", "VEE", "VB"}
    assert [name for name, _ in pins["VB"]] == ["Metal3"]
    assert "Metal2" in obstructions


def test_missing_label_fails(tmp_path):
    canvas = row_cell("probe", 4)
    with pytest.raises(LefError, match="no label for port VOUT"):
        abstract(written(canvas, tmp_path), {**PORTS, "VOUT": ("OUTPUT", "SIGNAL", "")})


def test_label_that_is_no_port_fails(tmp_path):
    canvas = row_cell("probe", 4)
    canvas.pin("Metal2", "STRAY", 0.5, 3, 0.8, 5)
    with pytest.raises(LefError, match="STRAY is not a port"):
        abstract(written(canvas, tmp_path), PORTS)


def test_label_off_its_pin_shape_fails(tmp_path):
    canvas = row_cell("probe", 4)
    canvas.cell.add(gdstk.Label("VOUT", (1.0, 6.0), layer=LAYERS["Metal2.text"][0], texttype=LAYERS["Metal2.text"][1]))
    with pytest.raises(LefError, match="VOUT on Metal2 lies on no pin shape"):
        abstract(written(canvas, tmp_path), {**PORTS, "VOUT": ("OUTPUT", "SIGNAL", "")})


def test_missing_boundary_fails(tmp_path):
    canvas = Canvas("probe")
    canvas.pin("Metal1", "VEE", 0, 0, 1, 1)
    with pytest.raises(LefError, match="no boundary"):
        abstract(written(canvas, tmp_path), {"VEE": PORTS["VEE"]})


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LefError, match="no such layout"):
        write_lef(tmp_path / "absent.gds", "absent", PORTS, tmp_path / "absent.lef")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(Exception):
        read_cell(path, "garbled")


def test_every_metal_is_under_a_pin_or_an_obstruction(tmp_path):
    canvas = fc_bias_1.draw()
    path = tmp_path / "fc_bias_1.lef"
    canvas.write(tmp_path / "fc_bias_1.gds")
    write_lef(tmp_path / "fc_bias_1.gds", "fc_bias_1", fc_bias_1.PORTS, path)
    cell = read_cell(tmp_path / "fc_bias_1.gds", "fc_bias_1")
    (_, _), pins, obstructions = abstract(cell, fc_bias_1.PORTS)
    for layer in ("Metal1", "Metal2", "Metal3"):
        drawn = [p for p in cell.get_polygons() if (p.layer, p.datatype) == LAYERS[layer]]
        covered = [shape for shapes_ in pins.values() for name, shape in shapes_ if name == layer]
        covered += obstructions.get(layer, [])
        assert not gdstk.boolean(drawn, covered, "not", precision=1e-4)
    text = path.read_text()
    assert "# tail bias" in text and "SITE fc_site" in text


def test_lef_is_the_same_on_every_build(tmp_path):
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        fc_bias_1.draw().write(tmp_path / folder / "fc_bias_1.gds")
        write_lef(tmp_path / folder / "fc_bias_1.gds", "fc_bias_1", fc_bias_1.PORTS, tmp_path / folder / "x.lef")
    assert (tmp_path / "a" / "x.lef").read_text() == (tmp_path / "b" / "x.lef").read_text()
