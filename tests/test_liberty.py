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
