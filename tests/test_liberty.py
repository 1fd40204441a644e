import re

import pytest
from liberty.parser import parse_liberty

from followerclock import liberty, spice
from followerclock.cells import fc_bias_1


def test_area_comes_from_the_boundary(tmp_path):
    fc_bias_1.draw().write(tmp_path / "fc_bias_1.gds")
    area = liberty.area("fc_bias_1", gds=tmp_path)
    canvas = fc_bias_1.draw()
    assert area == pytest.approx(canvas.width * 12.6, rel=1e-6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(liberty.CharacteriseError, match="no extracted netlist"):
        liberty.static_current("fc_bias_1", "tt", netlist_folder=tmp_path)


def fake_netlist(tmp_path):
    (tmp_path / "fc_bias_1.spice").write_text(".subckt fc_bias_1 VCC VEE VB\n.ends\n")
    return tmp_path


@pytest.mark.parametrize("current", [0.0, -1e-3])
def test_supply_current_that_is_not_positive_fails(tmp_path, current, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(liberty.CharacteriseError, match="is not positive"):
        liberty.static_current("fc_bias_1", "tt", netlist_folder=fake_netlist(tmp_path),
                               runner=lambda *args, **kwargs: {"icc": current})


def test_failed_run_is_not_read_as_zero(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    def broken(*args, **kwargs):
        raise spice.SpiceError("figures missing from ngspice output: icc")

    with pytest.raises(spice.SpiceError, match="icc"):
        liberty.static_current("fc_bias_1", "tt", netlist_folder=fake_netlist(tmp_path), runner=broken)


def test_static_power_is_supply_times_current():
    text = liberty.library("tt", {"fc_bias_1": (913.248, 1.6e-3 * 3.7 * 1e9)})
    assert "cell_leakage_power : 5920000.0 ;" in text
    assert "nom_voltage : 3.7 ;" in text and "voltage_map (VEE, 0) ;" in text
    assert "pin (VB)" in text and "pg_pin (VCC)" in text


def test_corners_match_the_specification():
    import tomllib
    with open("signoff/cml.limits.toml", "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    assert set(liberty.CORNERS) == set(corners)
    for name, corner in liberty.CORNERS.items():
        assert corners[name]["vdd"] == corner.vdd
        assert corners[name]["process"] == corner.mos and corners[name]["cap"] == corner.cap
        assert corners[name]["temp"] == corner.temp
        assert corners[name]["hbt"] == corner.hbt and corners[name]["res"] == corner.res


def two_netlists(tmp_path, cell="fc_latch_mirror_1"):
    for name in ("fc_bias_1", cell):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    return tmp_path


def test_static_bench_biases_a_cell_from_its_own_bias_cell(tmp_path):
    text = liberty.static_bench("fc_latch_mirror_1", netlist_folder=two_netlists(tmp_path))
    assert "fc_bias_1.spice" in text and "xbias bias_vcc VEE VB fc_bias_1" in text
    assert "x1 VCC VEE VB D D_N CK CK_N Q Q_N fc_latch_mirror_1" in text
    assert "eck CK 0 POWER 0 {vdd}" in text and "eck_n CK_N 0 POWER 0 {vdd - 0.44}" in text
    # the bias cell draws from a source of its own, so icc is the latch's alone
    assert "-i(evcc)" in text and "ebias bias_vcc 0 POWER 0 {vdd}" in text
    assert "dc vpower 0 1 0.0625" in text


def test_static_bench_needs_a_level_for_every_input(tmp_path, monkeypatch):
    from followerclock.cells import fc_latch_mirror_1
    monkeypatch.setattr(fc_latch_mirror_1, "STATE", {"D": 1, "D_N": 0, "CK": 1})
    with pytest.raises(liberty.CharacteriseError, match="input CK_N has no level"):
        liberty.static_bench("fc_latch_mirror_1", netlist_folder=two_netlists(tmp_path))


def test_latch_group_and_output_functions():
    text = liberty.library("tt", {"fc_latch_mirror_1": (2213.568, 5.2e6)})
    assert 'latch (IQ, IQN) {\n      enable : "CK" ;\n      data_in : "D" ;' in text
    assert 'pin (Q) {' in text and 'function : "IQ" ;' in text and 'function : "IQN" ;' in text
    assert "function" not in text.split("pin (D) {")[1].split("}")[0]


def test_static_current_of_the_latch_against_a_hand_figure(tmp_path, monkeypatch):
    # five unit tails of 0.4 V over 667 ohm, and the two follower pull-downs: n1 a diode V_BE under VCC,
    # n2 a swing lower and V_T ln 3 less, for the pull-down's third of the current
    monkeypatch.chdir(tmp_path)
    netlists = liberty.Path(__file__).resolve().parent.parent / "build" / "extracted"
    vbe = 0.8253
    pull_down = 3 * (260 * 9.3 / 0.756 + 2 * 35 / 0.75)
    n1 = 3.7 - vbe
    n2 = 3.7 - 0.44 - (vbe - 0.0258 * 1.0986)
    hand = 5 * 0.4 / 667 + (n1 + n2) / pull_down
    current = liberty.static_current("fc_latch_mirror_1", "tt", netlist_folder=netlists)
    assert current == pytest.approx(hand, rel=0.05)
    assert abs(current / (hand - (n1 + n2) / pull_down) - 1) > 0.05


def test_static_bench_of_the_divider_holds_the_clock(tmp_path):
    text = liberty.static_bench("fc_div2_1", netlist_folder=two_netlists(tmp_path, "fc_div2_1"))
    assert "x1 VCC VEE VB CK CK_N Q Q_N fc_div2_1" in text
    assert "eck CK 0 POWER 0 {vdd}" in text and "eck_n CK_N 0 POWER 0 {vdd - 0.44}" in text
    assert "xbias bias_vcc VEE VB fc_bias_1" in text


def test_static_current_of_the_divider_against_a_hand_figure(tmp_path, monkeypatch):
    # two mirror latches figured as in the latch's test, with the divider's pull-downs of twice the width
    # and its swing of 0.462 V; the followers then run at about 0.55 mA, a V_T ln 2 higher V_BE. In either
    # clock state one follower of each latch is on the high clock line and the other a swing lower
    monkeypatch.chdir(tmp_path)
    netlists = liberty.Path(__file__).resolve().parent.parent / "build" / "extracted"
    vbe = 0.8253 + 0.0258 * 0.6931
    pull_down = 3 * (260 * 9.3 / 1.506 + 2 * 35 / 1.5)
    followers = (3.7 - vbe + 3.7 - 0.462 - (vbe - 0.0258 * 1.0986)) / pull_down
    latch = 5 * 0.4 / 667 + followers
    current = liberty.static_current("fc_div2_1", "tt", netlist_folder=netlists)
    assert current == pytest.approx(2 * latch, rel=0.05)
    assert abs(current / (2 * latch - 2 * followers) - 1) > 0.05
    assert abs(current / (2 * latch - followers) - 1) > 0.05


def find_group(group, kind, *names):
    for child in group.groups:
        if child.group_name == kind and [str(argument) for argument in child.args] == list(names):
            return child
    return None


def flip_flop_of(text, cell):
    """The ff group of a cell and the functions of its pins, as liberty-parser reads them."""
    group = find_group(parse_liberty(text), "cell", cell)
    assert group is not None, f"the library has no cell {cell}"
    ff = find_group(group, "ff", "IQ", "IQN")
    values = {} if ff is None else {attribute.name: str(attribute.value).strip('"') for attribute in ff.attributes}
    functions = {str(pin.args[0]): str(pin["function"]).strip('"') for pin in group.get_groups("pin")
                 if pin["function"] is not None}
    return values, functions, find_group(group, "latch", "IQ", "IQN") is not None


def test_divider_flip_flop_group_reads_back():
    values, functions, latch = flip_flop_of(liberty.library("tt", {"fc_div2_1": (5800.032, 2.62e7)}), "fc_div2_1")
    assert values == {"clocked_on": "CK", "next_state": "IQN"}
    assert functions == {"Q": "IQ", "Q_N": "IQN"}
    assert not latch


@pytest.mark.parametrize("corner", sorted(liberty.CORNERS))
def test_committed_library_holds_the_divider_flip_flop(corner):
    text = (spice.ROOT / "lib" / f"followerclock_{corner}.lib").read_text()
    values, functions, _ = flip_flop_of(text, "fc_div2_1")
    assert values == {"clocked_on": "CK", "next_state": "IQN"}
    assert functions == {"Q": "IQ", "Q_N": "IQN"}


def test_latch_has_no_flip_flop_group():
    values, functions, latch = flip_flop_of(liberty.library("tt", {"fc_latch_mirror_1": (2213.568, 5.2e6)}),
                                            "fc_latch_mirror_1")
    assert values == {} and latch and functions == {"Q": "IQ", "Q_N": "IQN"}


@pytest.mark.parametrize("flip_flop, says", [
    ({"clocked_on": "CK"}, "FLIP_FLOP has no next_state"),
    ({"next_state": "IQN"}, "FLIP_FLOP has no clocked_on"),
    ({"clocked_on": "", "next_state": ""}, "FLIP_FLOP has no clocked_on and no next_state"),
])
def test_flip_flop_without_a_clock_or_next_state_fails(monkeypatch, flip_flop, says):
    from followerclock.cells import fc_div2_1
    monkeypatch.setattr(fc_div2_1, "FLIP_FLOP", flip_flop)
    with pytest.raises(liberty.CharacteriseError, match=says):
        liberty.library("tt", {"fc_div2_1": (5800.032, 2.62e7)})


def test_garbled_flip_flop_group_fails():
    text = liberty.library("tt", {"fc_div2_1": (5800.032, 2.62e7)})
    with pytest.raises(Exception):
        parse_liberty(text.replace("ff (IQ, IQN) {", "ff (IQ, IQN {"))


def test_static_bench_drives_an_e_level_cell_one_vbe_under_vcc(tmp_path):
    for name in ("fc_bias_1", "fc_latch_stack_1"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    text = liberty.static_bench("fc_latch_stack_1", netlist_folder=tmp_path)
    assert "eck CK 0 POWER 0 {vdd - 0.85}" in text and "eck_n CK_N 0 POWER 0 {vdd - 1.3}" in text
    assert "ed D 0 POWER 0 {vdd - 0.85}" in text and "ed_n D_N 0 POWER 0 {vdd - 1.3}" in text


def test_static_current_of_the_stacked_latch_against_a_hand_figure(tmp_path, monkeypatch):
    # one unit tail and four followers, each into two pull-down segments: Q one V_BE under VCC, Q_N a
    # swing lower, and the clock followers one more V_BE under the E-level CK and CK_N
    monkeypatch.chdir(tmp_path)
    netlists = liberty.Path(__file__).resolve().parent.parent / "build" / "extracted"
    vbe = 0.8253
    pull_down = 2 * (260 * 9.3 / 0.506 + 2 * 35 / 0.5)
    outputs = [3.7 - vbe, 3.7 - 0.45 - vbe, 3.7 - 0.85 - vbe, 3.7 - 0.85 - 0.45 - vbe]
    followers = sum(outputs) / pull_down
    hand = 0.4 / 667 + followers
    current = liberty.static_current("fc_latch_stack_1", "tt", netlist_folder=netlists)
    assert current == pytest.approx(hand, rel=0.05)
    assert abs(current / (hand - followers) - 1) > 0.05


def test_static_bench_of_the_mux_drives_every_input(tmp_path):
    text = liberty.static_bench("fc_mux2_1", netlist_folder=two_netlists(tmp_path, "fc_mux2_1"))
    assert "x1 VCC VEE VB A A_N B B_N S S_N Y Y_N fc_mux2_1" in text
    assert "ea A 0 POWER 0 {vdd}" in text and "eb B 0 POWER 0 {vdd - 0.45}" in text
    assert "es S 0 POWER 0 {vdd - 0.45}" in text and "es_n S_N 0 POWER 0 {vdd}" in text


def test_mux_output_functions():
    text = liberty.library("tt", {"fc_mux2_1": (1167.264, 3.0e6)})
    assert 'function : "(A&!S)|(B&S)" ;' in text and 'function : "!((A&!S)|(B&S))" ;' in text
    assert "latch" not in text


# the units of the library, and the unit that each attribute the writer uses is counted in
UNITS = dict(time_unit="1ps", voltage_unit="1V", current_unit="1mA", pulling_resistance_unit="1kohm",
             leakage_power_unit="1nW", capacitive_load_unit=[1, "ff"])
QUANTITIES = [
    (re.compile(r"leakage_power|^value$"), "leakage_power_unit"),
    (re.compile(r"voltage"), "voltage_unit"),
    (re.compile(r"_cap$|capacitance|^index_2$"), "capacitive_load_unit"),
    (re.compile(r"^(cell|rise|fall)_(rise|fall|transition)$|^index_1$|setup|hold|pulse_width"), "time_unit"),
    (re.compile(r"current"), "current_unit"),
    (re.compile(r"resistance"), "pulling_resistance_unit"),
]
UNITLESS = re.compile(r"^(\w+_unit|delay_model|nom_process|nom_temperature|process|temperature|area|direction|function"
                      r"|enable|data_in|clocked_on|next_state|pg_type|voltage_name|related_\w+_pin|default_operating_conditions"
                      r"|default_fanout_load|slew_derate_from_library|\w+_threshold_pct_\w+)$")


def unit_faults(text):
    """Units the library lacks or gives otherwise than the project, and attributes of no known quantity."""
    library = parse_liberty(text)
    declared = {attribute.name: attribute.value for attribute in library.attributes if attribute.name.endswith("_unit")}
    faults = [f"{name} is {_unit(declared.get(name))!r}, want {want!r}" for name, want in UNITS.items()
              if _unit(declared.get(name)) != want]

    def walk(group):
        for attribute in group.attributes:
            yield attribute.name
        for child in group.groups:
            yield child.group_name
            yield from walk(child)

    for name in sorted(set(walk(library))):
        if UNITLESS.match(name) or name in ("library", "cell", "pin", "pg_pin", "latch", "ff", "operating_conditions"):
            continue
        units = [unit for pattern, unit in QUANTITIES if pattern.search(name)]
        if not units:
            faults.append(f"{name} has no known unit")
        faults += [f"{name} needs {unit}, which is not declared" for unit in units if unit not in declared]
    return faults


def _unit(value):
    if isinstance(value, list):
        return [int(item) if isinstance(item, (int, float)) and float(item).is_integer() else str(item)
                for item in value]
    return None if value is None else str(value).strip('"')


@pytest.mark.parametrize("corner", sorted(liberty.CORNERS))
def test_written_library_reads_back_with_every_unit_it_uses(corner):
    cells = {name: (100.0, 1000.0) for name in liberty.CELLS}
    assert unit_faults(liberty.library(corner, cells)) == []
    assert unit_faults((spice.ROOT / "lib" / f"followerclock_{corner}.lib").read_text()) == []


def test_library_without_a_unit_or_with_another_fails():
    text = liberty.library("tt", {"fc_mux2_1": (100.0, 1000.0)})
    assert unit_faults(text.replace('  current_unit : "1mA" ;\n', "")) == ["current_unit is None, want '1mA'"]
    assert unit_faults(text.replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1uW"')) == [
        "leakage_power_unit is '1uW', want '1nW'"]
    assert unit_faults(text.replace("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, pf)")) == [
        "capacitive_load_unit is [1, 'pf'], want [1, 'ff']"]
    dropped = text.replace('  voltage_unit : "1V" ;\n', "")
    assert "nom_voltage needs voltage_unit, which is not declared" in unit_faults(dropped)
    assert unit_faults(text.replace("area :", "drive_strength :")) == ["drive_strength has no known unit"]


def test_garbled_library_fails():
    text = liberty.library("tt", {"fc_mux2_1": (100.0, 1000.0)})
    with pytest.raises(Exception):
        unit_faults(text.replace("cell (fc_mux2_1) {", "cell (fc_mux2_1) {{"))
