import re
from dataclasses import replace
from pathlib import Path

import pytest

from followerclock import latch, spice
from followerclock.study import fc_latch_mirror_1, fc_latch_stack_1, latches, main
from followerclock.study.design import Design, StudyError, with_netlists

from benchlines import replaced
from test_study import RUNS, SHEETS, synthetic

CASES = Path(__file__).parent / "cases"
MIRROR = fc_latch_mirror_1.LATCH
STACK = fc_latch_stack_1.LATCH
DESIGN = Design()
TABLE = {("typ", 27.0): {"vbe_vce03_300u": 0.8270, "vbe_diode_300u": 0.8253, "vbe_vce14_300u": 0.8235}}
TERMS = {"rppd": {"xw": 0.006e-6, "rzspec": 35e-6}, "sheet": 260.0}
COUNTS = ".options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter"


@pytest.fixture
def stack_text():
    return (CASES / "latch_stack_tt.out").read_text()


@pytest.fixture
def mirror_text():
    return (CASES / "latch_mirror_tt.out").read_text()



def grid(text, supplies=(3.515, 3.885, 3.7)):
    return {("typ", 27.0, supply): text for supply in supplies}


def verdict(check):
    name, value, limit, sense, unit_name = check
    return value <= limit if sense == "<=" else value >= limit


def checks_pass(checks):
    return all(verdict(check) for check in checks)


def named(checks, start):
    found = [check for check in checks if check[0].startswith(start)]
    assert len(found) == 1, start
    return found[0]


# benches

@pytest.mark.parametrize("kind", ["supply", "delay"])
@pytest.mark.parametrize("cell", [MIRROR, STACK], ids=lambda cell: cell.name)
def test_new_benches_have_a_title_and_the_counts_line(cell, kind):
    lines = cell.bench(kind).read_text().splitlines()
    assert lines[0].startswith(cell.name)
    assert lines[1] == COUNTS
    assert re.search(r"^bpower POWER 0 v = pwl\(v\(step\), -100, 0, -1.6, 0, 0, 1, 100, 1\)$", "\n".join(lines),
                     re.MULTILINE)


@pytest.mark.parametrize("cell", [MIRROR, STACK], ids=lambda cell: cell.name)
def test_delay_bench_bounds_its_step_and_run(cell):
    text = cell.bench("delay").read_text()
    assert re.findall(r"^tran .*$", text, re.MULTILINE) == ["tran 1p 420p 0 1p"]
    # 20 ps from 10% to 90% is a 25 ps ramp, both ways
    assert "pwl(0 0 20p 0 45p 1 220p 1 245p 0)" in text


# stacked latch, hand comparisons

def test_stack_hand_matches_the_bench_case(stack_text):
    compared = latches.hand(STACK, grid(stack_text), TABLE, TERMS["rppd"], TERMS["sheet"])
    assert checks_pass(latches.hand_checks(STACK, compared))
    assert compared["vbe"] == pytest.approx(0.8253 + 0.8235)
    assert compared["tail"] == pytest.approx(0.601737e-3)


def test_stack_hand_swing_catches_the_mirror_split_and_half_the_tail(stack_text):
    split = latches.hand(replace(STACK, split=0.75), grid(stack_text), TABLE, TERMS["rppd"], TERMS["sheet"])
    assert not verdict(named(latches.hand_checks(STACK, split), "hand swing"))
    halved = replaced(stack_text, "current", 1, "qt", "0.000300869")
    half = latches.hand(STACK, grid(halved), TABLE, TERMS["rppd"], TERMS["sheet"])
    assert not verdict(named(latches.hand_checks(STACK, half), "hand swing"))


def test_stack_hand_vce_catches_one_vbe(stack_text):
    one = replace(STACK, vbe=STACK.vbe[1:])
    compared = latches.hand(one, grid(stack_text), TABLE, TERMS["rppd"], TERMS["sheet"])
    assert not verdict(named(latches.hand_checks(STACK, compared), "hand V_CE"))


def test_hand_checks_just_past_each_tolerance(stack_text):
    compared = latches.hand(STACK, grid(stack_text), TABLE, TERMS["rppd"], TERMS["sheet"])
    for ratio, expected in ((1 + latches.SWING_TOLERANCE * 0.99, True), (1 + latches.SWING_TOLERANCE * 1.01, False),
                            (1 - latches.SWING_TOLERANCE * 1.01, False)):
        assert verdict(named(latches.hand_checks(STACK, dict(compared, swing_ratio=ratio)), "hand swing")) is expected
    for offset, expected in ((latches.VCE_TOLERANCE * 0.99, True), (latches.VCE_TOLERANCE * 1.01, False),
                             (-latches.VCE_TOLERANCE * 1.01, False)):
        moved = dict(compared, hand_vce=compared["vce"] + offset)
        assert verdict(named(latches.hand_checks(STACK, moved), "hand V_CE")) is expected


def test_stack_hand_needs_its_point_its_table_and_its_collector(stack_text):
    with pytest.raises(StudyError, match="no latch_stack run at tt, 27 °C and V_S"):
        latches.hand(STACK, grid(stack_text, supplies=(3.515,)), TABLE, TERMS["rppd"], TERMS["sheet"])
    with pytest.raises(StudyError, match="lacks vbe_diode_300u"):
        latches.hand(STACK, grid(stack_text), {("typ", 27.0): {"vbe_vce14_300u": 0.82}}, TERMS["rppd"],
                     TERMS["sheet"])
    lost = re.sub(r"^node 15 y_n .*\n", "", stack_text, flags=re.MULTILINE)
    with pytest.raises(StudyError, match="printed no voltage of y_n"):
        latches.hand(STACK, grid(lost), TABLE, TERMS["rppd"], TERMS["sheet"])


# stacked latch, stress

def test_stack_stress_checks_just_past_each_limit(stack_text):
    checks = latches.stress_checks(STACK, latches.stress(STACK, grid(stack_text)), DESIGN)
    assert checks_pass(checks)
    limits = {"greatest V_CE": "bvceo", "least V_CE": "vce_min", "greatest off-state V_CB": "bvcbo",
              "collector current per Nx": "current_limit"}
    for start, field in limits.items():
        value = named(checks, start)[1]
        inside, outside = (value * 1.001, value * 0.999) if named(checks, start)[3] == "<=" else (value * 0.999,
                                                                                                   value * 1.001)
        for limit, expected in ((inside, True), (outside, False)):
            design = replace(DESIGN, **{field: limit})
            groups = latches.stress(STACK, grid(stack_text), design)
            assert verdict(named(latches.stress_checks(STACK, groups, design), start)) is expected, start


def test_stack_stress_names_devices_and_states(stack_text):
    groups = latches.stress(STACK, grid(stack_text))
    assert groups["QD1"]["devices"] == {"QD1A", "QD1B"} and groups["QT"]["devices"] == {"QT"}
    assert groups["QD1"]["least"][1] == "latch_stack, hbt/res_typ, 27 °C, 3.515 V, transparent, D high"
    # the tail, the clock shifters and the level diode always conduct
    assert all(groups[name]["vce_off"] is None for name in ("QT", "FC1", "FC2", "DC"))


def test_greatest_and_least_picks_in_both_orders():
    first = dict(vce_off=(1.2, "run a", "QD2A"), greatest=(1.1, "run a", "FQ1"))
    second = dict(vce_off=(1.7, "run b", "QH1"), greatest=(0.9, "run b", "QT"))
    for groups in ({"A": first, "B": second}, {"B": second, "A": first}):
        assert latches.extreme(groups, "vce_off") == (1.7, "run b", "QH1")
        assert latches.extreme(groups, "greatest") == (1.1, "run a", "FQ1")
        assert latches.extreme(groups, "greatest", min) == (0.9, "run b", "QT")
    with pytest.raises(StudyError, match="no device gives a vcb figure"):
        latches.extreme({"A": dict(vcb=None)}, "vcb")


def test_off_state_vce_follows_the_higher_run_in_both_orders(stack_text):
    # QD2 is off with D high; a higher collector y raises its V_CE by the same amount
    sampled = latch.read(stack_text)
    raised = replaced(stack_text, "node", 1, "y", f"{sampled[1]['node']['y'] + 0.3:.6f}")
    target = sampled[1]["node"]["y"] + 0.3 - sampled[1]["node"]["ed"]
    for low, high in ((stack_text, raised), (raised, stack_text)):
        runs = {("typ", 27.0, 3.515): low, ("bcs", 125.0, 3.885): high, ("typ", 27.0, 3.7): stack_text}
        figures, _ = latches.study(STACK, runs, TABLE)
        value, run, device = figures["vce_off"]
        assert value == pytest.approx(target, abs=1e-6) and device.startswith("QD2")
        assert run.startswith("latch_stack, hbt/res_" + ("typ" if low is raised else "bcs"))
        assert run.endswith("transparent, D high")


def test_garbled_or_missing_grid_output_fails(stack_text):
    garbled = replaced(stack_text, "node", 1, "ed", "2.0x")
    with pytest.raises(latch.BenchError, match="garbled node line"):
        latches.stress(STACK, grid(garbled))
    cut = "\n".join(line for line in stack_text.splitlines() if not line.startswith("node 74 "))
    with pytest.raises(latch.BenchError):
        latches.stress(STACK, grid(cut))
    with pytest.raises(StudyError, match="no latch_stack runs on the grid"):
        latches.stress(STACK, {("typ", 27.0, 3.7): stack_text})


def test_both_latches_name_their_own_runs(mirror_text, stack_text):
    for cell, text in ((MIRROR, mirror_text), (STACK, stack_text)):
        figures, _ = latches.study(cell, grid(text), TABLE)
        assert figures["swing"][1] == f"{cell.tag}, hbt/res_typ, 27 °C, 3.7 V, transparent"
        assert figures["vce_on"][1].startswith(f"{cell.tag}, ")


# side by side

def peer_inputs(vcc_min=3.2, start=1e-4, departed=1.0, drop=None):
    runs = {}
    for cell in (MIRROR, STACK):
        supply = dict(output_ref=0.42, vcc_min=vcc_min, departed=departed, tail_vce=0.15)
        delay = dict(icc_ma=1.4, start_q_mv=start, start_vb_mv=-start / 2, start_tail_mv=0.0, rise_ps=13.5,
                     fall_ps=13.0)
        for name in drop or ():
            supply.pop(name, None)
            delay.pop(name, None)
        runs[cell.name] = dict(supply=dict(figures=supply, corner="wcs", temp=-40.0, supply=3.7),
                               delay=dict(figures=delay, corner="typ", temp=27.0, supply=3.7))
    figures = {cell.name: dict(swing=(0.42, f"{cell.tag}, tt"), vce_on=(1.3, "run", "F1"),
                               vce_off=(1.7, "run", "QD2A")) for cell in (MIRROR, STACK)}
    return runs, figures, dict(vee_mirror=2.55, vee_stacked=3.47)


def test_peer_figures_and_their_runs():
    runs, figures, formulas = peer_inputs()
    peers, checks = latches.peer_study((MIRROR, STACK), runs, figures, formulas, DESIGN)
    stack = peers[STACK.name]
    assert stack["formula"] == 3.47 and peers[MIRROR.name]["formula"] == 2.55
    assert stack["sweep"] == 3.2 and stack["current"] == pytest.approx(1.4e-3)
    assert stack["rise"] == pytest.approx(13.5e-12) and stack["fall"] == pytest.approx(13.0e-12)
    assert stack["sweep_run"] == "latch_stack_supply, hbt/res_wcs, -40 °C, swept down from 3.7 V, transparent, D high"
    assert stack["delay_run"] == "latch_stack_delay, hbt/res_typ, 27 °C, 3.7 V, transparent"
    assert len(checks) == 4 and checks_pass(checks)
    rows = latches.peer_rows((MIRROR, STACK), peers, "arithmetic")
    assert rows[0] == ("V_EE,min, formula", "2.550 V", "arithmetic", "3.470 V", "arithmetic")
    assert rows[6][1:3] == ("1.700 V (QD2A)", "run")


def test_sweep_just_past_the_low_supply_end_fails():
    for vcc_min, expected in ((DESIGN.supply_min - 0.005, True), (DESIGN.supply_min + 0.005, False)):
        runs, figures, formulas = peer_inputs(vcc_min=vcc_min)
        _, checks = latches.peer_study((MIRROR, STACK), runs, figures, formulas, DESIGN)
        assert verdict(named(checks, "V_EE,min of fc_latch_stack_1 from the supply sweep")) is expected


def test_delay_start_just_past_its_tolerance_fails():
    for start, expected in ((0.099, True), (0.101, False), (-0.101, False)):
        runs, figures, formulas = peer_inputs(start=start)
        _, checks = latches.peer_study((MIRROR, STACK), runs, figures, formulas, DESIGN)
        assert verdict(named(checks, "start of the delay run of fc_latch_mirror_1")) is expected


@pytest.mark.parametrize("name", ["vcc_min", "departed", "rise_ps", "start_vb_mv", "icc_ma"])
def test_missing_peer_figure_fails(name):
    runs, figures, formulas = peer_inputs(drop=(name,))
    with pytest.raises(StudyError, match=f"printed no {name}"):
        latches.peer_study((MIRROR, STACK), runs, figures, formulas, DESIGN)


@pytest.mark.parametrize("bad", [float("nan"), "13.5", None])
def test_garbled_peer_figure_fails(bad):
    runs, figures, formulas = peer_inputs()
    runs[STACK.name]["delay"]["figures"]["fall_ps"] = bad
    with pytest.raises(StudyError, match="garbled fall_ps"):
        latches.peer_study((MIRROR, STACK), runs, figures, formulas, DESIGN)


def test_sweep_that_never_leaves_one_percent_fails():
    runs, figures, formulas = peer_inputs(departed=0.0)
    with pytest.raises(StudyError, match="stays within 1%"):
        latches.peer_study((MIRROR, STACK), runs, figures, formulas, DESIGN)


def test_missing_peer_run_fails():
    runs, figures, formulas = peer_inputs()
    del runs[MIRROR.name]
    with pytest.raises(StudyError, match="no supply sweep or delay run of fc_latch_mirror_1"):
        latches.peer_study((MIRROR, STACK), runs, figures, formulas, DESIGN)


def test_garbled_or_short_delay_output_fails_in_the_runner():
    printed = "icc_ma = 1.52\nstart_q_mv = 0\nstart_vb_mv = 0\nstart_tail_mv = 0\nrise_ps = 28.6\n"
    with pytest.raises(spice.SpiceError, match="fall_ps"):
        spice.parse(printed, expect=latches.DELAY_FIGURES)
    with pytest.raises(spice.SpiceError, match="non-finite value for fall_ps"):
        spice.parse(printed + "fall_ps = nan\n", expect=latches.DELAY_FIGURES)


def test_peers_need_both_grids(mirror_text):
    runs, _, _ = peer_inputs()
    with pytest.raises(StudyError, match="grid runs of both"):
        main.study(synthetic(), RUNS, DESIGN, SHEETS, latch_runs=grid(mirror_text), peer_runs=runs)


# the supply sweep's own count, on a stand-in latch whose swing falls linearly below 3.0025 V

STAND_IN = """.subckt fc_latch_mirror_1 VCC VEE VB D D_N CK CK_N Q Q_N
bq Q VEE v = v(vcc, vee)
bqn Q_N VEE v = v(vcc, vee) - 0.42 * min(1, max(0, (v(vcc, vee) - {knee}) / 0.5))
btc tc VEE v = 0.55
beta eta VEE v = 0.4
.ends fc_latch_mirror_1
.subckt fc_bias_1 VCC VEE VB
bvb VB VEE v = 1.25
.ends fc_bias_1
"""


@pytest.mark.parametrize("knee, expected", [(2.5025, 3.0), (0.0, None)])
def test_supply_sweep_stops_at_the_last_point_within_one_percent(tmp_path, knee, expected):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN.replace("{knee}", str(knee)))
    deck = with_netlists(MIRROR.bench("supply"), [netlist], tmp_path)
    found = spice.run(deck, spice.Corner(vdd=3.7), expect=latches.SUPPLY_FIGURES, build=tmp_path)
    if expected is None:
        assert found["departed"] == 0
    else:
        assert found["departed"] == 1 and found["vcc_min"] == pytest.approx(expected, abs=1e-6)
        assert found["tail_vce"] == pytest.approx(0.15)


# the delay at a quarter of the step

def test_delay_at_a_quarter_of_the_step(tmp_path):
    deck = latches.compose(STACK, STACK.bench("delay"), folder=tmp_path)
    text = deck.read_text()
    finer = tmp_path / "fine" / deck.name
    finer.parent.mkdir()
    finer.write_text(text.replace("\ntran 1p 420p 0 1p\n", "\ntran 0.25p 420p 0 0.25p\n", 1))
    assert finer.read_text() != text
    point = spice.Corner(vdd=DESIGN.supply)
    coarse = spice.run(deck, point, expect=latches.DELAY_FIGURES, build=tmp_path)
    fine = spice.run(finer, point, expect=latches.DELAY_FIGURES, build=tmp_path / "fine")
    for name in ("rise_ps", "fall_ps"):
        assert abs(coarse[name] - fine[name]) * 1e-12 <= latches.DELAY_TOLERANCE, name
    # the tolerance would catch a factor of 2 or the rise and fall delays taken for each other
    tolerance = latches.DELAY_TOLERANCE * 1e12
    assert tolerance < abs(fine["rise_ps"] - fine["fall_ps"])
    assert tolerance < min(fine["rise_ps"], fine["fall_ps"]) / 2
