import math

import jinja2
import pytest

from followerclock import spice
from followerclock.study import fc_bias_1, main, mismatch, npn, page, rppd, supply
from followerclock.study.design import BIAS_CORNERS, TEMPS, Design, StudyError, thermal_voltage

DESIGN = Design()
SHEETS = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
MODE_OFFSET = {"diode": 0.0, "vce03": 0.0035, "vce14": -0.0025}
CORNER_OFFSET = {"typ": 0.0, "bcs": -0.010, "wcs": 0.012}


def synthetic(cold=0.9045, slope=-0.00085, density_step=0.026, beta=700.0):
    table = {}
    for corner in npn.HBT_CORNERS:
        for temp in TEMPS:
            figures = {}
            for mode in npn.MODES:
                base = cold + slope * (temp + 40) + CORNER_OFFSET[corner] + MODE_OFFSET[mode]
                figures[f"vbe_{mode}_300u"] = base - density_step
                figures[f"vbe_{mode}_600u"] = base
            for mode in ("vce03", "vce14"):
                for tag in npn.DENSITIES:
                    figures[f"beta_{mode}_{tag}"] = beta * (1 + 0.001 * (temp + 40))
            table[(corner, temp)] = figures
    return table


def synthetic_runs(vre=0.4, spread=0.01, vce=0.8, current=0.5e-3):
    runs = {}
    for corner in BIAS_CORNERS:
        for temp in TEMPS:
            for vdd in (DESIGN.supply_min, DESIGN.supply_max):
                tilt = (temp - 27) / 165 + (vdd - DESIGN.supply) / DESIGN.supply
                figures = dict(vb=1.26 - 0.0008 * (temp - 27), vre=vre * (1 + spread * tilt), iunit_ma=0.6,
                               icc_ma=1.6, unit_vce=0.7, vce_max=1.2, vce_min=0.7, ic_nx_max_ma=0.6)
                for device in fc_bias_1.DEVICES:
                    figures[f"vce_{device}"] = vce + 0.01 * tilt
                    figures[f"j_{device}"] = current * (1 + 0.1 * tilt)
                runs[(corner, temp, round(vdd, 4))] = figures
    return runs


RUNS = synthetic_runs()


def check(results, name):
    for entry in results["checks"]:
        if entry[0] == name:
            return entry
    raise AssertionError(f"no check {name}")


# formulas

def test_latch_supply_formulas():
    assert supply.vee_min_stacked(0.9, 0.3, 0.3) == pytest.approx(3.3)
    assert supply.vee_min_mirror(0.9, 0.3, 0.3) == pytest.approx(2.4)


def test_swing_window_formula():
    low, high = supply.swing_window(0.92, 0.91, 1.4)
    assert low == pytest.approx(0.43)
    assert high == pytest.approx(0.48)


def test_source_vce_with_diodes_and_swing():
    assert supply.source_vce(3.6, 1, 0.8, 2, 0.8, 0.3) == pytest.approx(0.9)
    assert supply.source_vce(3.6, 1, 0.8, 2, 0.8, 0.3, swing=0.45) == pytest.approx(0.45)


def test_helper_shift_and_budget():
    shift = fc_bias_1.helper_shift(24, 2.5e-6, 0.6e-3, 125.0)
    assert shift == pytest.approx(thermal_voltage(125.0) * math.log(0.66e-3 / 0.6025e-3))
    assert fc_bias_1.helper_shift(1, 2.5e-6, 0.6e-3, 125.0) == 0.0
    bias = dict(low=0.03, high=0.04)
    helper = dict(shift=0.004)
    budget = supply.tail_budget(DESIGN, 240.0, bias, helper)
    assert budget["low"] == pytest.approx(DESIGN.rail_share + 1 / 241 + 0.03)
    assert budget["high"] == pytest.approx(0.04 + 0.004 / DESIGN.emitter_drop)


# picks, both orders

def test_pick_finds_extremes_in_either_order():
    table = synthetic()
    forward = npn.vbe_max(table, "600u")
    assert (forward.corner, forward.temp, forward.figure) == ("wcs", -40.0, "vbe_vce03_600u")
    backward = npn.vbe_max(dict(reversed(list(table.items()))), "600u")
    assert backward == forward
    lowest = npn.vbe_min(table, "300u")
    assert (lowest.corner, lowest.temp, lowest.figure) == ("bcs", 125.0, "vbe_vce14_300u")
    assert npn.vbe_min(dict(reversed(list(table.items()))), "300u") == lowest


def test_pick_with_two_unequal_values_in_both_orders():
    first = {("typ", 27.0): {"vbe_diode_600u": 0.85}, ("wcs", -40.0): {"vbe_diode_600u": 0.92}}
    second = dict(reversed(list(first.items())))
    for table in (first, second):
        assert npn.diode_max(table, "600u").value == 0.92
        assert npn.diode_min(table, "600u").value == 0.85


def test_beta_min_in_both_orders():
    table = synthetic()
    table[("wcs", 125.0)]["beta_vce14_600u"] = 200.0
    assert npn.beta_min(table, "600u").value == 200.0
    table[("wcs", 125.0)]["beta_vce14_600u"] = 900.0
    table[("typ", -40.0)]["beta_vce03_600u"] = 199.0
    assert npn.beta_min(table, "600u").value == 199.0


def test_current_extremes_do_not_depend_on_sheet_order():
    swapped = dict(SHEETS, res_bcs=SHEETS["res_wcs"], res_wcs=SHEETS["res_bcs"])
    assert supply.current_extremes(DESIGN, SHEETS) == pytest.approx(supply.current_extremes(DESIGN, swapped))
    smallest, largest = supply.current_extremes(DESIGN, SHEETS)
    assert smallest < DESIGN.tail < largest


def test_missing_figure_fails():
    table = synthetic()
    del table[("bcs", 27.0)]["vbe_vce14_600u"]
    with pytest.raises(StudyError, match="vbe_vce14_600u missing at hbt_bcs, 27"):
        main.study(table, RUNS, DESIGN, SHEETS)


# limits, each just past

def test_project_values_pass_on_a_synthetic_table():
    results = main.study(synthetic(), RUNS, DESIGN, SHEETS)
    assert all(entry[-1] for entry in results["checks"])


def test_supply_just_below_stacked_latch_fails():
    table = synthetic()
    results = main.study(table, RUNS, DESIGN, SHEETS)
    needed = results["vee_stacked"] / (1 - DESIGN.tolerance)
    for vdd, expected in ((needed * 1.0005, True), (needed * 0.9995, False)):
        design = Design(supply=vdd)
        assert check(main.study(table, RUNS, design, SHEETS), "V_EE,min of the stacked latch at −5%")[-1] is expected


def test_swing_just_past_each_window_edge_fails():
    table = synthetic()
    results = main.study(table, RUNS, DESIGN, SHEETS)
    low, high = results["windows"][DESIGN.window_density]
    budget = results["budget"]
    lowest_swing = low / (1 - budget["low"])
    highest_swing = high / (1 + budget["high"])
    assert check(main.study(table, RUNS, Design(swing=lowest_swing * 1.001), SHEETS), "least ΔV against the window")[-1]
    assert not check(main.study(table, RUNS, Design(swing=lowest_swing * 0.999), SHEETS), "least ΔV against the window")[-1]
    assert check(main.study(table, RUNS, Design(swing=highest_swing * 0.999), SHEETS), "greatest ΔV against the window")[-1]
    assert not check(main.study(table, RUNS, Design(swing=highest_swing * 1.001), SHEETS), "greatest ΔV against the window")[-1]


def test_source_vce_just_past_each_limit_fails():
    table = synthetic()
    results = main.study(table, RUNS, DESIGN, SHEETS)
    tail = results["kinds"][0]
    assert tail["label"] == "stacked latch tail"
    low = Design(vce_min=tail["least"] + 1e-4)
    assert not check(main.study(table, RUNS, low, SHEETS), "least V_CE, stacked latch tail")[-1]
    high = Design(bvceo=tail["greatest"] - 1e-4)
    assert not check(main.study(table, RUNS, high, SHEETS), "greatest V_CE, stacked latch tail")[-1]


def test_current_just_past_limit_fails():
    table = synthetic()
    largest = main.study(table, RUNS, DESIGN, SHEETS)["current"][1]
    assert check(main.study(table, RUNS, Design(current_limit=largest * 1.001), SHEETS), "unit tail per Nx")[-1]
    assert not check(main.study(table, RUNS, Design(current_limit=largest * 0.999), SHEETS), "unit tail per Nx")[-1]


def test_reverse_vbe_of_an_off_device_is_negative_and_takes_the_worst_ends():
    table = synthetic()
    results = main.study(table, RUNS, DESIGN, SHEETS)
    name, value, limit, sense, unit_name, ok = check(results, "reverse V_BE of an off pair device")
    assert value == pytest.approx(results["spread"][1] - results["low"]["300u"].value)
    assert value < 0 and ok
    assert supply.reverse_vbe(0.47, 0.72) == pytest.approx(-0.25)
    assert supply.reverse_vbe(0.47, 0.72) > supply.reverse_vbe(0.45, 0.72) > supply.reverse_vbe(0.45, 0.75)


def test_reverse_vbe_just_past_its_limit_fails():
    table = synthetic()
    value = check(main.study(table, RUNS, DESIGN, SHEETS), "reverse V_BE of an off pair device")[1]
    assert check(main.study(table, RUNS, Design(bvebo=value + 1e-4), SHEETS), "reverse V_BE of an off pair device")[-1]
    assert not check(main.study(table, RUNS, Design(bvebo=value - 1e-4), SHEETS), "reverse V_BE of an off pair device")[-1]


def test_followers_cannot_take_a_source():
    kinds = main.study(synthetic(), RUNS, DESIGN, SHEETS)["kinds"]
    followers = [kind for kind in kinds if kind["label"] == "E-level follower"]
    assert any(kind["least"] < DESIGN.vce_min for kind in followers if kind["diodes"] == 2)
    assert any(kind["greatest"] > DESIGN.bvceo for kind in followers if kind["diodes"] == 1)


# kit statements and document

def test_rppd_sheets_from_kit():
    sheets = rppd.rppd_sheet()
    assert {name: sheets[name] for name in SHEETS} == SHEETS


def test_mismatch_area_spread_does_not_scale_with_nx():
    statement = npn.mismatch_statement()
    assert statement["sections"] == ["hbt_typ_mismatch", "hbt_bcs_mismatch", "hbt_wcs_mismatch"]
    assert statement["area"].replace(" ", "").startswith("agauss(1,0.1,")
    assert not statement["scales_with_nx"]


def test_document_is_marked_generated_and_keeps_device_stress():
    results = main.study(synthetic(), RUNS, DESIGN, SHEETS)
    text = main.render(results, npn.mismatch_statement())
    assert main.COMMAND in text.splitlines()[3]
    assert "\nDevice stress\n-------------\n" in text
    assert "FAIL" not in text


# page template

def _page_values():
    return main.page_context(main.study(synthetic(), RUNS, DESIGN, SHEETS), npn.mismatch_statement())


def test_page_with_a_missing_figure_fails():
    values = _page_values()
    del values["stacked_margin"]
    with pytest.raises(jinja2.UndefinedError, match="stacked_margin"):
        page.render_page(values)
    values = _page_values()
    del values["budget"]["helper_shift"]
    with pytest.raises(jinja2.UndefinedError, match="helper_shift"):
        page.render_page(values)


def test_missing_template_fails(tmp_path):
    with pytest.raises(jinja2.TemplateNotFound, match="supply.rst"):
        page.render_page(_page_values(), tmp_path / "supply.rst")


def test_small_page_renders_as_expected(tmp_path):
    template = tmp_path / "page.rst"
    template.write_text("V_S = {{ supply|number }} V, ΔV = {{ swing|milli }} mV{% if note %}, {{ note }}{% endif %}.\n"
                        "\n"
                        '{{ grid(("end", "ΔV"), rows, "Swing") }}\n')
    values = dict(supply=3.7, swing=0.45, note=None, rows=[("least", page.volts(0.4338))])
    assert page.render_page(values, template) == ("V_S = 3.7 V, ΔV = 450 mV.\n"
                                                   "\n"
                                                   ".. table:: Swing\n"
                                                   "\n"
                                                   "   =====  =======\n"
                                                   "   end    ΔV\n"
                                                   "   =====  =======\n"
                                                   "   least  0.434 V\n"
                                                   "   =====  =======\n")

LISTED_MISSES = set()


def test_committed_document_matches_a_fresh_run(tmp_path):
    def runner(bench, corner, **options):
        return spice.run(bench, corner, build=tmp_path, **options)

    text, results = main.generate(runner)
    failed = {entry[0] for entry in results["checks"] if not entry[-1]}
    assert failed == LISTED_MISSES
    assert main.DOC.read_text() == text


# sampled runs

def _samples(name, values):
    return [{name: value} for value in values]


def test_spread_of_known_values_in_both_orders():
    values = [0.39, 0.40, 0.41, 0.40]
    forward = mismatch.sample_spread(_samples("vre", values), "vre")
    backward = mismatch.sample_spread(_samples("vre", list(reversed(values))), "vre")
    assert forward == backward
    assert forward["mean"] == pytest.approx(0.40)
    assert forward["sigma"] == pytest.approx(math.sqrt(0.0002 / 3))
    assert forward["high"] - forward["mean"] == pytest.approx(3 * forward["sigma"])


@pytest.mark.parametrize("bad", [None, float("nan"), "0.4"])
def test_spread_with_a_missing_or_garbled_sample_fails(bad):
    samples = _samples("vre", [0.40, 0.41]) + [{"vre": bad} if bad is not None else {}]
    with pytest.raises(StudyError, match="sample 3"):
        mismatch.sample_spread(samples, "vre")


def test_spread_of_one_sample_fails():
    with pytest.raises(StudyError, match="cannot give a spread"):
        mismatch.sample_spread(_samples("vre", [0.4]), "vre")


def test_sampled_runs_take_seeds_one_to_count_once_each():
    seen = []

    def runner(deck, corner, **kwargs):
        seen.append(corner.seed)
        assert corner.hbt == "typ_mismatch" and corner.res == "typ_mismatch" and corner.temp == 27.0
        return {"vre": 0.4}

    assert len(mismatch.sampled(runner, "deck.sp", ("vre",), count=7)) == 7
    assert sorted(seen) == list(range(1, 8))


def _sampled_inputs(mean, sigma):
    bias = dict(mean=mean, sigma=sigma, low=mean - 3 * sigma, high=mean + 3 * sigma, count=200,
                run="signoff run signoff/cml.toml, row bias_vre_sampled, tt, 200 samples")
    mismatch = [dict(vbe_600u=0.85 + delta, ratio_w1=1.13 + delta, ratio_w2=1.13 + delta / 2)
                for delta in (-0.004, 0.004)]
    return dict(bias=bias, mismatch=mismatch)


def test_sampled_bias_is_the_specification_row_as_read():
    inputs = _sampled_inputs(0.400, 0.0094)
    results = main.study(synthetic(), RUNS, DESIGN, SHEETS, sampled_runs=inputs)
    assert results["sampled"]["bias"] is inputs["bias"]
    # signoff judges the row, so the study keeps no check of its own on it
    assert not [entry for entry in results["checks"] if "sampled V_RE" in entry[0]]


def test_rppd_mismatch_terms_from_the_kit():
    terms = rppd.rppd_mismatch()
    assert terms["smm_rsh"] == 1.5 and terms["smm_w"] == 0.01 and terms["smm_l"] == 0.01
    assert terms["rzspec"] == pytest.approx(35e-6) and terms["xw"] == pytest.approx(6e-9)


def test_hand_resistor_sigma_of_a_unit_emitter_resistor():
    # 1 um by 2.3 um: sheet 0.99%, width 0.66% and length 0.43% give 1.26%, times the body's 89.5% share
    value = rppd.hand_resistor_sigma(1.0, 2.3, rppd.rppd_mismatch(), 260.0)
    assert value == pytest.approx(0.01132, rel=0.01)
    assert rppd.hand_resistor_sigma(2.0, 4.6, rppd.rppd_mismatch(), 260.0) < value / 1.9


def _copy_resistor_models(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    source = (spice.models_dir() / "resistors_mod_mismatch.lib").read_text()
    return models / "resistors_mod_mismatch.lib", source


def test_missing_rppd_mismatch_file_fails(tmp_path):
    _copy_resistor_models(tmp_path)
    with pytest.raises(StudyError, match="model file missing"):
        rppd.rppd_mismatch(pdk_root=tmp_path)


def test_garbled_rppd_mismatch_term_fails(tmp_path):
    path, source = _copy_resistor_models(tmp_path)
    path.write_text(source.replace("+smm_rsh=1.5", "+smm_rsh=one", 1))
    with pytest.raises(StudyError, match="garbled rppd mismatch terms"):
        rppd.rppd_mismatch(pdk_root=tmp_path)
    path.write_text(source.replace("+smm_rsh=1.5", "+smm_rsx=1.5", 1))
    with pytest.raises(StudyError, match="has no smm_rsh"):
        rppd.rppd_mismatch(pdk_root=tmp_path)


def test_hand_spread_check_catches_a_factor_of_two():
    assert abs(mismatch.compare_spread(0.0044, 0.0045)) < mismatch.SPREAD_TOLERANCE
    assert abs(mismatch.compare_spread(2 * 0.0044, 0.0045)) > mismatch.SPREAD_TOLERANCE
    assert abs(mismatch.compare_spread(0.0044 / 2, 0.0045)) > mismatch.SPREAD_TOLERANCE
    with pytest.raises(StudyError, match="not positive"):
        mismatch.compare_spread(0.0044, 0.0)


def test_area_spread_is_read_from_the_kit():
    assert npn.mismatch_statement()["area_sigma"] == pytest.approx(0.1)


def test_unsolved_samples_stand_as_none_only_when_asked():
    def runner(deck, corner, **kwargs):
        if corner.seed == 2:
            raise spice.SpiceError("ngspice did not finish")
        return {"vre": 0.4}

    assert mismatch.sampled(runner, "deck.sp", ("vre",), count=3, unsolved=True) == [{"vre": 0.4}, None, {"vre": 0.4}]
    with pytest.raises(spice.SpiceError):
        mismatch.sampled(runner, "deck.sp", ("vre",), count=3)


def test_corner_ends_sample_the_least_and_greatest_vre_points():
    runs = synthetic_runs()
    bias = fc_bias_1.bias_share(runs, DESIGN.emitter_drop)
    seen = {}

    def runner(deck, corner, **kwargs):
        seen.setdefault((corner.hbt, corner.temp, corner.vdd), 0)
        seen[(corner.hbt, corner.temp, corner.vdd)] += 1
        return {"vre": 0.4}

    ends = fc_bias_1.corner_ends(runner, "deck.sp", bias, count=3)
    low, high = bias["lowest"], bias["highest"]
    assert low.value < high.value
    assert ends["low"]["pick"] is low and ends["high"]["pick"] is high
    assert seen == {(f"{low.corner}_mismatch", low.temp, low.supply): 3,
                    (f"{high.corner}_mismatch", high.temp, high.supply): 3}


def _ends(unsolved=0, sigma=0.0075):
    step = sigma / math.sqrt(2)
    picks = fc_bias_1.bias_share(synthetic_runs(), DESIGN.emitter_drop)
    return {end: dict(pick=picks["lowest" if end == "low" else "highest"],
                      samples=_samples("vre", [0.40 - step, 0.40 + step]) + [None] * unsolved)
            for end in ("low", "high")}


def test_corner_end_swing_and_unsolved_count_are_checked():
    inputs = dict(_sampled_inputs(0.400, 0.0065), ends=_ends())
    results = main.study(synthetic(), RUNS, DESIGN, SHEETS, sampled_runs=inputs)
    assert check(results, "unsolved samples at the V_RE corner ends")[-1]
    high = check(results, "greatest ΔV plus 3σ at the V_RE corner end")
    low = check(results, "least ΔV less 3σ at the V_RE corner end")
    assert high[1] > results["spread"][1] and low[1] < results["spread"][0]
    assert high[-1] and low[-1]

    inputs = dict(_sampled_inputs(0.400, 0.0065), ends=_ends(unsolved=1))
    results = main.study(synthetic(), RUNS, DESIGN, SHEETS, sampled_runs=inputs)
    entry = check(results, "unsolved samples at the V_RE corner ends")
    assert entry[1] == 2 and not entry[-1]

    inputs = dict(_sampled_inputs(0.400, 0.0065), ends=_ends(sigma=0.03))
    results = main.study(synthetic(), RUNS, DESIGN, SHEETS, sampled_runs=inputs)
    assert not check(results, "greatest ΔV plus 3σ at the V_RE corner end")[-1]
    assert not check(results, "least ΔV less 3σ at the V_RE corner end")[-1]


def test_check_names_keep_their_bars_in_the_page():
    rows = page.check_rows([("hand swing against the bench, |ratio − 1|", 0.01, 0.03, "<=", "", True)])
    assert rows[0][0] == "hand swing against the bench, \\|ratio − 1\\|"
    assert rows[0][2:] == ("≤ 0.030", "pass")
