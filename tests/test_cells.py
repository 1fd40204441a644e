from pathlib import Path

import pytest

from followerclock.cells import CELLS
from followerclock.schematic import SchematicError, differences, read

ROOT = Path(__file__).resolve().parent.parent


def schematic(name):
    return ROOT / "cells" / name / f"{name}.spice"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_device_table_matches_the_schematic(name):
    module = CELLS[name]
    assert differences(module.CELL.devices, module.PORTS, read(schematic(name), name)) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_pin_direction_is_stated(name):
    assert set(read(schematic(name), name).pininfo) == set(CELLS[name].PORTS)


# planted changes to a copy of fc_bias_1's schematic, each of which the comparison must report
PLANTED = [
    ("XQMA CM B VEE VEE npn13G2 Nx=1", "XQMA CM B VEE VEE npn13G2 Nx=2", "XQMA has size 1 in the table and 2"),
    ("XQMA CM B VEE VEE npn13G2 Nx=1", "XQMA B CM VEE VEE npn13G2 Nx=1", "XQMA joins CM B VEE in the table and B CM VEE"),
    ("XQMA CM B VEE VEE npn13G2 Nx=1", "XQMA CM B VEE VCC npn13G2 Nx=1", "XQMA has its substrate on VCC"),
    ("XQMA CM B VEE VEE npn13G2 Nx=1", "XQMA CM B VEE VEE pnpMPA Nx=1", "XQMA is a npn13G2 in the table and a pnpMPA"),
    ("XQMA CM B VEE VEE npn13G2 Nx=1", "", "XQMA is in the device table and not in the schematic"),
    ("XQMA CM B VEE VEE npn13G2 Nx=1", "XQMA CM B VEE VEE npn13G2 Nx=1\nXQMZ CM B VEE VEE npn13G2 Nx=1",
     "XQMZ is in the schematic and not in the device table"),
    ("XRN VCC T VEE rppd w=1.63u l=9.3u", "XRN VCC T VEE rppd w=1.63u l=9.4u", "XRN has size (1.63, 9.3) in the table and (1.63, 9.4)"),
    ("XRN VCC T VEE rppd w=1.63u l=9.3u", "XRN VCC CP VEE rppd w=1.63u l=9.3u", "XRN joins T VCC in the table and VCC CP"),
    ("*.PININFO VCC:B VEE:B VB:O", "*.PININFO VCC:B VEE:B VB:I", "PININFO"),
    ("*.PININFO VCC:B VEE:B VB:O", "", "PININFO"),
    (".subckt fc_bias_1 VCC VEE VB", ".subckt fc_bias_1 VCC VEE VBX", "ports VCC VEE VBX in the schematic"),
]


def planted(tmp_path, old, new):
    text = schematic("fc_bias_1").read_text()
    assert old in text
    path = tmp_path / "fc_bias_1.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", PLANTED)
def test_a_planted_difference_is_reported(tmp_path, old, new, says):
    module = CELLS["fc_bias_1"]
    found = differences(module.CELL.devices, module.PORTS, read(planted(tmp_path, old, new), "fc_bias_1"))
    assert any(says in line for line in found), found


def test_resistor_ends_may_be_written_in_either_order(tmp_path):
    module = CELLS["fc_bias_1"]
    path = planted(tmp_path, "XRN VCC T VEE rppd", "XRN T VCC VEE rppd")
    assert differences(module.CELL.devices, module.PORTS, read(path, "fc_bias_1")) == []


@pytest.mark.parametrize("old, new, says", [
    ("XQMA CM B VEE VEE npn13G2 Nx=1", "XQMA npn13G2", "has no nets or no model"),
    ("XQMA CM B VEE VEE npn13G2 Nx=1", "RQMA CM B 1k", "neither an instance, a comment nor .ends"),
    ("XRN VCC T VEE rppd w=1.63u l=9.3u", "XRN VCC T VEE rppd w=1.63u l=nine", "'nine' is no number"),
    ("XRN VCC T VEE rppd w=1.63u l=9.3u", "XRN VCC T VEE rppd w=1.63u", "XRN has no l"),
    ("*.PININFO VCC:B VEE:B VB:O", "*.PININFO VCC:B VEE VB:O", "PININFO entry 'VEE'"),
    (".ends fc_bias_1", "", "has no .ends"),
    (".subckt fc_bias_1 VCC VEE VB", ".subckt fc_bias_2 VCC VEE VB", "no .subckt fc_bias_1"),
])
def test_a_garbled_schematic_fails(tmp_path, old, new, says):
    module = CELLS["fc_bias_1"]
    with pytest.raises(SchematicError, match=says):
        differences(module.CELL.devices, module.PORTS, read(planted(tmp_path, old, new), "fc_bias_1"))


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        read(tmp_path / "absent.spice", "absent")


def parallel_counts(devices):
    groups = {}
    for device in devices:
        if device.kind == "npn13G2":
            groups.setdefault(device.nets, []).append(device.size)
    return {nets: len(sizes) for nets, sizes in groups.items() if len(sizes) > 1}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_no_parallel_group_counts_an_nx_of_its_cell(name):
    # signoff's extraction rebuilds parallel emitters as one device when their count is an Nx that the
    # schematic uses, and the kit then draws one mismatch factor where the layout has several devices
    devices = CELLS[name].CELL.devices
    widths = {device.size for device in devices if device.kind == "npn13G2"}
    clashes = {nets: count for nets, count in parallel_counts(devices).items() if count in widths}
    assert clashes == {}


def test_a_parallel_pair_beside_an_nx_of_two_is_found():
    from followerclock.place import npn
    devices = [npn("QA", 1, "c", "b", "e"), npn("QB", 1, "c", "b", "e"), npn("QC", 2, "c", "x", "e")]
    assert parallel_counts(devices) == {("c", "b", "e"): 2}
    assert 2 in {device.size for device in devices}
