import pytest

from followerclock.cells import fc_div2_1
from followerclock.spice import BUILD
from followerclock.wiring import CLOCK_LIMIT_F, WiringError, capacitance

NETLIST = """* test
.subckt cell CK CK_N Q
Cw0 CK VEE 1.5e-15
Cw1 CK CK_N 0.5f
Cw2 Q VEE 9e-15
.ends cell
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("net", ["CK", "CK_N"])
def test_each_clock_line_of_fc_div2_1_keeps_its_limit(net):
    assert capacitance(BUILD / "extracted" / "fc_div2_1.spice", net) <= CLOCK_LIMIT_F


def test_each_master_clock_follower_stands_beside_the_slave_one_on_its_line():
    names = [device.name for device in fc_div2_1.DEVICES]
    bases = {device.name: device.nets[1] for device in fc_div2_1.DEVICES}
    for master, slave in (("MF1", "SF2"), ("MF2", "SF1")):
        assert bases[master] == bases[slave]
        assert abs(names.index(master) - names.index(slave)) == 1


def test_coupling_counts_on_both_nets(tmp_path):
    path = netlist(tmp_path)
    assert capacitance(path, "CK") == pytest.approx(2e-15)
    assert capacitance(path, "CK_N") == pytest.approx(0.5e-15)


def test_a_line_just_past_the_limit_is_over_it(tmp_path):
    path = netlist(tmp_path, NETLIST.replace("1.5e-15", "3.501e-15"))
    assert capacitance(path, "CK") > CLOCK_LIMIT_F
    path = netlist(tmp_path, NETLIST.replace("1.5e-15", "3.499e-15"))
    assert capacitance(path, "CK") <= CLOCK_LIMIT_F


@pytest.mark.parametrize("text, says", [
    (NETLIST.replace("1.5e-15", "lots"), "no capacitance"),
    (NETLIST.replace("Cw0 CK VEE 1.5e-15", "Cw0 CK VEE"), "two nets and a value"),
])
def test_a_garbled_capacitor_fails(tmp_path, text, says):
    with pytest.raises(WiringError, match=says):
        capacitance(netlist(tmp_path, text), "CK")


def test_a_missing_net_or_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="carries no capacitor"):
        capacitance(netlist(tmp_path), "CKX")
    with pytest.raises(WiringError, match="no extracted netlist"):
        capacitance(tmp_path / "none.spice", "CK")
