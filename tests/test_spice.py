import os
import shutil
from pathlib import Path

import pytest

from followerclock import spice

CASES = Path(__file__).parent / "cases"
BENCH = spice.ROOT / "benches" / "vbe.sp"


def run_case(name, tmp_path, **options):
    return spice.run(CASES / f"{name}.sp", build=tmp_path, tag=name, **options)


# header

def test_header_names_each_corner_section():
    corner = spice.Corner(hbt="wcs", res="bcs", cap="wcs", mos="ss", temp=-40, vdd=3.42)
    text = spice.header(corner, iterations=50)
    assert "cornerHBT.lib hbt_wcs\n" in text
    assert "cornerRES.lib res_bcs\n" in text
    assert "cornerCAP.lib cap_wcs\n" in text
    assert "cornerMOSlv.lib mos_ss\n" in text
    assert ".temp -40\n" in text
    assert ".param vdd=3.42\n" in text
    assert "itl1=50" in text


def test_header_loads_the_mos_section_only_when_asked():
    assert "cornerMOSlv.lib" not in spice.header(spice.Corner(hbt="wcs"))
    assert "cornerMOSlv.lib mos_ff\n" in spice.header(spice.Corner(hbt="bcs", mos="ff"))
    assert "-mos_" not in spice.Corner().label and "-mos_ff-" in spice.Corner(mos="ff").label


def test_header_of_a_sampled_run_names_its_seed_and_mismatch_sections():
    corner = spice.Corner(hbt="typ_mismatch", res="typ_mismatch", seed=17)
    text = spice.header(corner)
    assert "cornerHBT.lib hbt_typ_mismatch\n" in text and "cornerRES.lib res_typ_mismatch\n" in text
    assert ".option seed=17\n" in text
    assert "seed" not in spice.header(spice.Corner())
    assert corner.label != spice.Corner(hbt="typ_mismatch", res="typ_mismatch", seed=18).label


def test_spiceinit_loads_every_osdi_model_on_one_thread():
    text = spice.spiceinit()
    assert text.startswith("set num_threads=1\n")
    assert "r3_cmc.osdi" in text
    assert text.count("osdi '") == len(spice.osdi_files())


def test_wrong_kit_name_fails():
    with pytest.raises(spice.SpiceError, match="kit nokit not found"):
        spice.header(spice.Corner(), kit="nokit")


@pytest.mark.parametrize("missing", ["cornerHBT.lib", "sg13g2_hbt_mod.lib"])
def test_missing_model_file_fails(tmp_path, missing):
    models = tmp_path / spice.KIT / "libs.tech" / "ngspice" / "models"
    shutil.copytree(spice.models_dir(), models)
    (models / missing).unlink()
    with pytest.raises(spice.SpiceError, match=f"model file missing: .*{missing}"):
        spice.header(spice.Corner(), pdk_root=tmp_path)


def test_unknown_corner_section_fails():
    with pytest.raises(spice.SpiceError, match="no section hbt_fast"):
        spice.header(spice.Corner(hbt="fast"))


def test_bench_without_title_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="title line"):
        run_case("no_title", tmp_path)


# parsing

def test_parse_reads_measure_and_print_lines():
    text = "vbe_diode_600u      =  8.524806e-01\nbeta_vce03_600u = 7.240642e+02\nNo. of Data Rows : 361\n"
    assert spice.parse(text) == {"vbe_diode_600u": 0.8524806, "beta_vce03_600u": 724.0642}


def test_garbled_value_fails():
    with pytest.raises(spice.SpiceError, match="garbled value for vbe_diode_600u"):
        spice.parse((CASES / "garbled.out").read_text())


def test_nan_value_fails():
    with pytest.raises(spice.SpiceError, match="non-finite"):
        spice.parse("vbe_diode_600u = nan\n")


def test_missing_figure_fails_instead_of_reading_zero():
    with pytest.raises(spice.SpiceError, match="missing from ngspice output: vbe_diode_600u"):
        spice.parse("vbe_diode_300u = 8.25e-01\n", expect=["vbe_diode_300u", "vbe_diode_600u"])


def test_figure_printed_twice_with_different_values_fails():
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.parse("x = 1\nx = 2\n")


def test_failed_measure_in_log_fails():
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.check_log((CASES / "failed_measure.out").read_text())


def test_self_heating_notice_alone_passes():
    spice.check_log("The temperature limiting function received NaN.\nNote: Dynamic gmin stepping completed\n")


# runs

def test_failed_measure_run_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="vbe_diode_600u .*failed"):
        run_case("failed_measure", tmp_path)


def test_circuit_without_dc_solution_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="singular matrix|transient op|source stepping failed"):
        run_case("no_solution", tmp_path, iterations=20)


def test_fixed_time_limit_stops_a_long_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="did not finish long_transient-long_transient within 1 s"):
        run_case("long_transient", tmp_path, timeout=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(BENCH, build=tmp_path)


def test_run_writes_its_own_folder(tmp_path):
    figures = spice.run(BENCH, spice.Corner(temp=27), build=tmp_path, expect=["vbe_diode_600u"])
    folder = tmp_path / "spice" / ("vbe-" + spice.Corner(temp=27).label)
    assert (folder / ".spiceinit").read_text().startswith("set num_threads=1")
    assert (folder / "run.sp").read_text().splitlines()[0].startswith("npn13G2 base-emitter voltage")
    assert 0.8 < figures["vbe_diode_600u"] < 0.9


def test_singular_matrix_warned_during_stepping_passes():
    spice.check_log("Warning: singular matrix:  check node x1.net_1\nicc = 0.0016\n")


def test_no_convergence_still_fails():
    with pytest.raises(spice.SpiceError, match="no convergence"):
        spice.check_log("Warning: singular matrix:  check node x1.net_1\nError: no convergence in operating point\n")


def test_run_hands_back_its_output_when_asked(tmp_path):
    deck = tmp_path / "echo.sp"
    deck.write_text("echo\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"node 1 a 1\"\necho \"x = 2\"\n.endc\n.end\n")
    figures, text = spice.run(deck, spice.Corner(), expect=("x",), build=tmp_path, with_output=True)
    assert figures == {"x": 2.0} and "node 1 a 1" in text
    assert spice.run(deck, spice.Corner(), expect=("x",), build=tmp_path) == {"x": 2.0}


def test_every_bench_states_the_run_limits_on_its_second_line():
    benches = sorted((spice.ROOT / "benches").glob("*.sp"))
    assert benches
    for bench in benches:
        second = bench.read_text().splitlines()[1]
        assert second in (spice.counts(), spice.counts() + " noopiter"), bench.name
