import pytest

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


def two_netlists(tmp_path):
    for name in ("fc_bias_1", "fc_latch_mirror_1"):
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
    for name in ("fc_bias_1", "fc_mux2_1"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    text = liberty.static_bench("fc_mux2_1", netlist_folder=tmp_path)
    assert "x1 VCC VEE VB A A_N B B_N S S_N Y Y_N fc_mux2_1" in text
    assert "ea A 0 POWER 0 {vdd}" in text and "eb B 0 POWER 0 {vdd - 0.45}" in text
    assert "es S 0 POWER 0 {vdd - 0.45}" in text and "es_n S_N 0 POWER 0 {vdd}" in text


def test_mux_output_functions():
    text = liberty.library("tt", {"fc_mux2_1": (1167.264, 3.0e6)})
    assert 'function : "(A&!S)|(B&S)" ;' in text and 'function : "!((A&!S)|(B&S))" ;' in text
    assert "latch" not in text
