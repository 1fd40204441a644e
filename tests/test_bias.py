import math

import pytest

from followerclock import spice
from followerclock.study import fc_bias_1, main
from followerclock.study.design import Design, StudyError, thermal_voltage
from test_study import DESIGN, RUNS, SHEETS, check, synthetic, synthetic_runs

POINT = ("typ", 27.0, 3.515)


@pytest.fixture(scope="module")
def load(tmp_path_factory):
    build = tmp_path_factory.mktemp("bias_load")

    def runner(bench, corner, **options):
        return spice.run(bench, corner, build=build, **options)

    return fc_bias_1.load_run(runner)


def two_runs(first, second, name="vre"):
    runs = {key: dict(RUNS[key]) for key in (POINT, ("wcs", -40.0, 3.885))}
    runs[POINT][name] = first
    runs[("wcs", -40.0, 3.885)][name] = second
    return runs


# hand against bench

def test_hand_helper_shift_matches_bias_load(load):
    result = fc_bias_1.load_check(load)
    assert load["vre_n1"] > load["vre_n24"]
    assert abs(result["ratio"] - 1) <= fc_bias_1.LOAD_TOLERANCE


def test_hand_helper_shift_catches_doubled_base_current(load):
    doubled = dict(load, ib_ua=2 * load["ib_ua"])
    assert abs(fc_bias_1.load_check(doubled)["ratio"] - 1) > fc_bias_1.LOAD_TOLERANCE
    halved = dict(load, ipd_ma=load["ipd_ma"] / 2)
    assert abs(fc_bias_1.load_check(halved)["ratio"] - 1) > fc_bias_1.LOAD_TOLERANCE


def test_helper_shift_formula():
    vt = thermal_voltage(27.0)
    assert fc_bias_1.helper_shift(24, 1e-6, 0.6e-3, 27.0) == pytest.approx(vt * math.log(0.624e-3 / 0.601e-3))
    assert fc_bias_1.helper_shift(24, 2e-6, 0.6e-3, 27.0) > 1.9 * fc_bias_1.helper_shift(24, 1e-6, 0.6e-3, 27.0)


def test_load_check_missing_or_garbled_fails():
    figures = dict(vre_n1=0.4057, vre_n24=0.4048, load_shift_pct=0.2136, ib_ua=0.864, ipd_ma=0.6136)
    assert fc_bias_1.load_check(figures)["ratio"] == pytest.approx(0.95, abs=0.01)
    for name in fc_bias_1.LOAD_FIGURES:
        broken = dict(figures)
        del broken[name]
        with pytest.raises(StudyError, match=name):
            fc_bias_1.load_check(broken)
    with pytest.raises(StudyError, match="garbled"):
        fc_bias_1.load_check(dict(figures, ib_ua=float("nan")))
    with pytest.raises(StudyError, match="no load shift"):
        fc_bias_1.load_check(dict(figures, load_shift_pct=0.0))


# bias share

def test_bias_share_in_both_orders():
    for runs in (two_runs(0.390, 0.412), two_runs(0.412, 0.390)):
        share = fc_bias_1.bias_share(runs, 0.4)
        assert share["low"] == pytest.approx(0.025)
        assert share["high"] == pytest.approx(0.03)
        assert share["lowest"].value == 0.390
        assert share["highest"].value == 0.412


def test_bias_share_on_one_side_only():
    share = fc_bias_1.bias_share(two_runs(0.401, 0.404), 0.4)
    assert share["low"] == 0.0
    assert share["high"] == pytest.approx(0.01)


def test_bias_share_names_its_run():
    share = fc_bias_1.bias_share(two_runs(0.390, 0.412), 0.4)
    assert share["highest"].run == "bias, hbt/res_wcs, -40 °C, 3.885 V"


def test_bias_share_feeds_the_swing_spread():
    results = main.study(synthetic(), synthetic_runs(spread=0.02), DESIGN, SHEETS)
    budget = results["budget"]
    assert budget["bias_low"] == pytest.approx(results["bias"]["low"])
    assert budget["high"] == pytest.approx(results["bias"]["high"] + budget["helper"])
    assert results["spread"][0] == pytest.approx(DESIGN.swing * (1 - budget["low"]))


def test_missing_or_garbled_vre_fails():
    runs = two_runs(0.39, 0.41)
    del runs[POINT]["vre"]
    with pytest.raises(StudyError, match="vre missing at hbt/res_typ, 27 °C, 3.515 V"):
        fc_bias_1.bias_share(runs, 0.4)
    with pytest.raises(StudyError, match="garbled"):
        fc_bias_1.bias_share(two_runs("0.39x", 0.41), 0.4)
    with pytest.raises(StudyError, match="no fc_bias_1 runs"):
        fc_bias_1.bias_share({}, 0.4)


# device stress

def test_device_stress_picks_in_both_orders():
    for first, second in ((0.5, 1.2), (1.2, 0.5)):
        rows = fc_bias_1.device_stress(two_runs(first, second, "vce_qh"))
        qh = next(row for row in rows if row["device"] == "qh")
        assert (qh["least"].value, qh["greatest"].value) == (0.5, 1.2)
    for first, second in ((0.4e-3, 0.9e-3), (0.9e-3, 0.4e-3)):
        rows = fc_bias_1.device_stress(two_runs(first, second, "j_dc"))
        assert next(row for row in rows if row["device"] == "dc")["current"].value == 0.9e-3


def test_device_stress_just_past_each_limit_fails():
    table = synthetic()
    rows = main.study(table, RUNS, DESIGN, SHEETS)["stress"]
    greatest = max(row["greatest"].value for row in rows)
    least = min(row["least"].value for row in rows)
    current = max(row["current"].value for row in rows)
    name = "greatest V_CE in fc_bias_1"
    assert check(main.study(table, RUNS, Design(bvceo=greatest + 1e-4), SHEETS), name)[-1]
    assert not check(main.study(table, RUNS, Design(bvceo=greatest - 1e-4), SHEETS), name)[-1]
    name = "least V_CE in fc_bias_1"
    assert check(main.study(table, RUNS, Design(vce_min=least - 1e-4), SHEETS), name)[-1]
    assert not check(main.study(table, RUNS, Design(vce_min=least + 1e-4), SHEETS), name)[-1]
    name = "collector current per Nx in fc_bias_1"
    assert check(main.study(table, RUNS, Design(current_limit=current * 1.001), SHEETS), name)[-1]
    assert not check(main.study(table, RUNS, Design(current_limit=current * 0.999), SHEETS), name)[-1]


def test_device_stress_missing_current_fails():
    runs = two_runs(0.39, 0.41)
    del runs[POINT]["j_qp2"]
    with pytest.raises(StudyError, match="j_qp2 missing"):
        fc_bias_1.device_stress(runs)


# pull-down and helper

def test_pulldown_current_follows_corner_and_temperature():
    assert fc_bias_1.pulldown_current(DESIGN, 1.26, "typ", 27.0, SHEETS) == pytest.approx(1.26 / 2052)
    assert fc_bias_1.pulldown_current(DESIGN, 1.26, "wcs", 27.0, SHEETS) == pytest.approx(1.26 / 2052 * 260 / 286)
    assert fc_bias_1.pulldown_current(DESIGN, 1.26, "typ", 125.0) < fc_bias_1.pulldown_current(DESIGN, 1.26, "typ", -40.0)


def test_helper_worst_takes_the_largest_shift():
    runs = two_runs(1.30, 1.10, "vb")
    worst = fc_bias_1.helper_worst(DESIGN, runs, synthetic(), SHEETS)
    assert (worst["point"].corner, worst["point"].temp) == ("wcs", -40.0)
    runs = two_runs(1.10, 1.30, "vb")
    worst = fc_bias_1.helper_worst(DESIGN, runs, synthetic(), SHEETS)
    assert (worst["point"].corner, worst["point"].temp) == POINT[:2]


def test_helper_worst_without_vbe_run_fails():
    table = synthetic()
    del table[("wcs", -40.0)]
    with pytest.raises(StudyError, match="no V_BE run at hbt_wcs, -40 °C"):
        fc_bias_1.helper_worst(DESIGN, two_runs(1.3, 1.1, "vb"), table, SHEETS)


# composed deck

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="extracted netlist of fc_bias_1 missing.*make extract"):
        fc_bias_1.compose_bias(fc_bias_1.BIAS_BENCH, tmp_path / "fc_bias_1.spice", folder=tmp_path)


def test_composed_deck_keeps_the_bench(tmp_path):
    netlist = tmp_path / "fc_bias_1.spice"
    netlist.write_text(".subckt fc_bias_1 VCC VEE VB\n.ends fc_bias_1\n")
    names = fc_bias_1.unprinted()
    path = fc_bias_1.compose_bias(fc_bias_1.BIAS_BENCH, netlist, prints=names, folder=tmp_path / "deck")
    bench = fc_bias_1.BIAS_BENCH.read_text().splitlines()
    composed = path.read_text().splitlines()
    assert composed[0] == bench[0]
    assert composed[1] == f".include {netlist.resolve()}"
    added = [line for line in composed[2:] if line not in bench]
    assert added == [f'echo "{name} = $&{name}"' for name in names]


def test_unprinted_currents_are_found(tmp_path):
    bench = tmp_path / "fc_bias_1.sp"
    bench.write_text("title\n.control\nlet j_qm = 1\nlet j_qh = 2\necho \"j_qm = $&j_qm\"\n.endc\n.end\n")
    assert fc_bias_1.unprinted(bench) == ("j_qh",)


def test_extracted_netlist_is_there():
    assert fc_bias_1.EXTRACTED.is_file(), f"{fc_bias_1.EXTRACTED} missing, run make extract"


def test_device_sizes_count_parallel_instances(tmp_path):
    sizes = fc_bias_1.device_sizes()
    assert set(sizes) == set(fc_bias_1.DEVICES)
    assert sizes["qm"] == (8, 1) and sizes["qp1"] == (4, 1) and sizes["qp2"] == (16, 1)
    assert sizes["qh"] == (4, 1) and sizes["dl1"] == (1, 2)
    schematic = tmp_path / "fc_bias_1.spice"
    text = fc_bias_1.SCHEMATIC.read_text()
    for index in "ABCD":
        text = text.replace(f"XQH{index} ", f"XQX{index} ")
    schematic.write_text(text)
    with pytest.raises(StudyError, match="QXA in .* belongs to no device"):
        fc_bias_1.device_sizes(schematic)


def test_device_sizes_missing_device_fails(tmp_path):
    schematic = tmp_path / "fc_bias_1.spice"
    schematic.write_text("\n".join(line for line in fc_bias_1.SCHEMATIC.read_text().splitlines()
                                   if not line.startswith("XQH")))
    with pytest.raises(StudyError, match="QH not found"):
        fc_bias_1.device_sizes(schematic)


def test_device_sizes_unequal_parallel_instances_fail(tmp_path):
    schematic = tmp_path / "fc_bias_1.spice"
    schematic.write_text(fc_bias_1.SCHEMATIC.read_text().replace("XQMB CM B VEE VEE npn13G2 Nx=1",
                                                             "XQMB CM B VEE VEE npn13G2 Nx=2"))
    with pytest.raises(StudyError, match="QM .* differ in Nx"):
        fc_bias_1.device_sizes(schematic)


def test_device_sizes_missing_schematic_fails(tmp_path):
    with pytest.raises(StudyError, match="schematic of fc_bias_1 missing"):
        fc_bias_1.device_sizes(tmp_path / "none.spice")


# group currents of the bench against the devices themselves

INSTANCE_PROBES = {"qm": "xqma", "qp1": "xqp1a", "qp2": "xqp2a", "qh": "xqha"}


@pytest.mark.parametrize("corner, temp, vdd", [("typ", 27.0, 3.7), ("bcs", 125.0, 3.885)])
def test_bench_group_currents_equal_one_instance_on_the_schematic(tmp_path, corner, temp, vdd):
    title, _, body = fc_bias_1.BIAS_BENCH.read_text().partition("\n")
    probes = "".join(f"let a_{group} = @q.x1.{name}.qnpn13g2[ic]\necho \"a_{group} = $&a_{group}\"\n"
                     for group, name in INSTANCE_PROBES.items())
    body = body.replace("\n.endc", "\n" + probes + ".endc", 1)
    deck = tmp_path / "bias_instances.sp"
    deck.write_text(f"{title}\n.include {fc_bias_1.SCHEMATIC}\n{body}")
    figures = spice.run(deck, spice.Corner(hbt=corner, res=corner, temp=temp, vdd=vdd), build=tmp_path)
    for group in INSTANCE_PROBES:
        # QP1 carries the base current of QP2 too, and QP2 is taken at its emitter
        assert figures[f"j_{group}"] == pytest.approx(figures[f"a_{group}"], rel=0.01), group


# power-up against a bare operating point

SAMPLED_CORNER = dict(hbt="wcs_mismatch", res="wcs_mismatch", cap="wcs", mos="ss", temp=125.0, vdd=3.515)
RAMP = "dc vpower 0 1 0.0625"


def schematic_deck(tmp_path, name, bare=False):
    title, _, body = fc_bias_1.BIAS_BENCH.read_text().partition("\n")
    assert RAMP in body
    if bare:
        # an operating point has one value a vector, which cannot be indexed
        body = body.replace(RAMP, "op").replace("[top]", "")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"{title}\n.include {fc_bias_1.SCHEMATIC}\n{body}")
    return deck


def test_power_up_solves_the_sample_that_op_does_not(tmp_path):
    # op found no solution for this sample within 60 s
    corner = spice.Corner(**SAMPLED_CORNER, seed=10)
    figures = spice.run(schematic_deck(tmp_path, "ramp"), corner, build=tmp_path)
    assert 1.1 < figures["vb"] < 1.3


def test_power_up_settles_where_op_does(tmp_path):
    corner = spice.Corner(**SAMPLED_CORNER, seed=11)
    ramp = spice.run(schematic_deck(tmp_path, "ramp"), corner, build=tmp_path)
    bare = spice.run(schematic_deck(tmp_path, "op", bare=True), corner, build=tmp_path)
    assert abs(ramp["vb"] - bare["vb"]) < 0.1e-3
    assert abs(ramp["icc_ma"] - bare["icc_ma"]) < 1e-3
