import math
import re
from pathlib import Path

import pytest

from followerclock import latch

from benchlines import replaced

CASE = Path(__file__).parent / "cases" / "latch_mirror_tt.out"
CELL = "fc_latch_mirror_1"


@pytest.fixture
def text():
    return CASE.read_text()



def test_typical_case(text):
    result, where, _, _ = latch.figures(text, CELL, 27.0)
    assert 0.43 < result["swing_v"] < 0.46
    assert 0.40 < result["vce_on_min"] < 0.45 and where["vce_on_min"].startswith("QD")
    assert result["vbe_rev_max"] < 0
    # the hold pair carries the 2.4 mA of T1 on two instances a side
    assert result["ic_nx_max_ma"] == pytest.approx(1.206, abs=2e-3) and where["ic_nx_max_ma"].startswith("QH")


def test_mirror_takes_the_current_of_its_diode_scaled_by_vbe(text):
    # T1A to T1D have no probe after extraction; each carries I(D1) exp((V_BE,T1 - V_BE,D1) / V_T)
    sampled = latch.read(text)
    rows = {(row.device, row.point): row for row in latch.stresses(sampled, CELL, 27.0)}
    nodes = sampled[1]["node"]
    thermal = latch.BOLTZMANN_OVER_Q * 300.15
    expected = sampled[1]["current"]["d1"] * math.exp((nodes["ed1"] - nodes["et1"]) / thermal)
    assert rows["T1A", 1].current == pytest.approx(expected, rel=1e-9)
    # four mirror instances against one diode of equal RM take about four fifths of the tail
    tail = latch.tail_current(sampled, CELL, 1)
    mirrors = sum(rows[f"T1{letter}", 1].current for letter in "ABCD")
    assert mirrors / tail == pytest.approx(0.8, abs=0.02)


def test_unprobed_device_with_no_reference_fails(text):
    # without the diode's probe the mirror instances have nothing to take their current from
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("current 1 d1 "))
    with pytest.raises(latch.BenchError, match="T1A has no current probe, no stage below it"):
        latch.stresses(latch.read(kept), CELL, 27.0)


def test_pair_device_takes_its_share_of_the_stage(text):
    sampled = latch.read(text)
    rows = {(row.device, row.point): row for row in latch.stresses(sampled, CELL, 27.0)}
    stage = sum(rows[f"T1{letter}", 1].current for letter in "ABCD")
    assert rows["QD1A", 1].current == pytest.approx(stage / 3, rel=1e-4)
    assert rows["QD2A", 1].current < 1e-6 * stage


def test_least_vce_follows_the_lower_device_in_both_orders(text):
    # QD1 conducts at point 1; a collector 10 mV under its emitter plus 0.3 V sets the least either way
    sampled = latch.read(text)
    emitter = sampled[1]["node"]["cd"]
    lowered = replaced(text, "node", 1, "q_n", f"{emitter + 0.29:.6f}")
    result, where, _, _ = latch.figures(lowered, CELL, 27.0)
    assert result["vce_on_min"] == pytest.approx(0.29, abs=1e-6) and where["vce_on_min"].startswith("QD1")

    # the same on the hold pair at point 25, with QD1 back to normal
    emitter = sampled[25]["node"]["ch"]
    other = replaced(text, "node", 25, "q", f"{emitter + 0.28:.6f}")
    result, where, _, _ = latch.figures(other, CELL, 27.0)
    assert result["vce_on_min"] == pytest.approx(0.28, abs=1e-6) and where["vce_on_min"].startswith("QH2")


def test_greatest_vce_follows_the_higher_device_in_both_orders(text):
    sampled = latch.read(text)
    tail = replaced(text, "node", 1, "tc", f"{sampled[1]['node']['eta'] + 1.39:.6f}")
    result, where, _, _ = latch.figures(tail, CELL, 27.0)
    assert result["vce_on_max"] == pytest.approx(1.39, abs=1e-6) and where["vce_on_max"].startswith("QT")
    follower = replaced(text, "node", 1, "n1", f"{sampled[1]['node']['vcc'] - 1.38:.6f}")
    result, where, _, _ = latch.figures(follower, CELL, 27.0)
    assert where["vce_on_max"].startswith(("F1", "T1", "D1"))


def test_conducting_threshold_is_one_percent_of_the_tail(text):
    sampled = latch.read(text)
    tail = latch.tail_current(sampled, CELL, 1)
    for share, expected in ((0.0101, True), (0.0099, False)):
        changed = replaced(text, "current", 1, "f2", f"{share * tail:.9g}")
        rows = latch.stresses(latch.read(changed), CELL, 27.0)
        on = latch.conducting(rows, latch.read(changed), CELL)
        assert any(row.device == "F2" and row.point == 1 for row in on) is expected


def test_swing_is_the_one_farthest_from_the_library_swing_in_both_orders(text):
    sampled = latch.read(text)
    low = replaced(text, "node", 74, "q", f"{sampled[31]['node']['q'] + 0.40:.6f}")
    result, where, _, _ = latch.figures(low, CELL, 27.0)
    assert result["swing_v"] == pytest.approx(0.40, abs=1e-6) and where["swing_v"] == "Q, hold, D disagrees"
    high = replaced(text, "node", 1, "q", f"{sampled[15]['node']['q'] + 0.51:.6f}")
    result, where, _, _ = latch.figures(high, CELL, 27.0)
    assert result["swing_v"] == pytest.approx(0.51, abs=1e-6) and where["swing_v"] == "Q, transparent"


def test_balance_takes_the_larger_difference_in_both_orders():
    found = {"transparent": {"Q": 0.42, "Q_N": 0.42}, "hold, D agrees": {"Q": 0.43, "Q_N": 0.42},
             "hold, D disagrees": {"Q": 0.42, "Q_N": 0.40}}
    assert latch.balance_pct(found) == pytest.approx(100 * 0.02 / 0.42)
    found["hold, D agrees"]["Q"], found["hold, D disagrees"]["Q_N"] = 0.38, 0.42
    assert latch.balance_pct(found) == pytest.approx(100 * 0.04 / 0.42)


def test_missing_state_fails(text):
    kept = "\n".join(line for line in text.splitlines() if not line.split()[1:2] == ["74"])
    with pytest.raises(latch.BenchError, match="no bench lines for points 74"):
        latch.figures(kept, CELL, 27.0)


def test_missing_node_leaves_out_the_device_figures(text):
    kept = "\n".join(line for line in text.splitlines() if line != next(
        line for line in text.splitlines() if line.startswith("node 25 ch ")))
    result, _, _, missing = latch.figures(kept, CELL, 27.0)
    assert "no voltage for net ch" in missing
    assert set(result) == {"swing_v", "balance_pct"}
    with pytest.raises(latch.BenchError, match="no voltage for net ch"):
        latch.stresses(latch.read(kept), CELL, 27.0)


def test_missing_output_fails(text):
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("node 25 q_n "))
    with pytest.raises(latch.BenchError, match="point 25: no voltage for q_n"):
        latch.figures(kept, CELL, 27.0)


def test_post_script_names_what_it_left_out(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    text = CASE.read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith("node 25 ch ")))
    latch.main([CELL, str(tmp_path)])
    printed = capsys.readouterr().out
    assert "device figures left out: point 25: no voltage for net ch" in printed
    assert "vce_on_min = " not in printed and "swing_v = " in printed


def test_garbled_value_fails(text):
    with pytest.raises(latch.BenchError, match="garbled node line"):
        latch.figures(replaced(text, "node", 1, "q", "3.7V"), CELL, 27.0)
    with pytest.raises(latch.BenchError, match="garbled current line"):
        latch.figures(replaced(text, "current", 1, "d1", ""), CELL, 27.0)


def test_missing_tail_probe_leaves_out_the_device_figures(text):
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("current 1 qtb "))
    result, _, _, missing = latch.figures(kept, CELL, 27.0)
    assert "no current probe on the tail source QTB" in missing and "vce_on_min" not in result
    with pytest.raises(latch.BenchError, match="no current probe on the tail source QTB"):
        latch.tail_current(latch.read(kept), CELL, 1)


def test_post_script_needs_its_log_and_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="no bench log"):
        latch.main([CELL, str(tmp_path)])
    (tmp_path / "run.log").write_text(CASE.read_text())
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        latch.main([CELL, str(tmp_path)])


def test_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text(CASE.read_text())
    latch.main([CELL, str(tmp_path)])
    printed = capsys.readouterr().out
    assert printed.count("swing_v = ") == 1
    for name in ("balance_pct", "vce_on_max", "vce_on_min", "vcb_off_max", "vbe_rev_max", "ic_nx_max_ma"):
        assert re.search(rf"^{name} = \S+$", printed, re.MULTILINE)


# the latch part of the supply study

from followerclock import spice  # noqa: E402
from followerclock.study import fc_latch_mirror_1, latches, npn, rppd  # noqa: E402
from followerclock.study.design import StudyError  # noqa: E402

MIRROR = fc_latch_mirror_1.LATCH
TABLE = {("typ", 27.0): {"vbe_vce03_800u": 0.8702}}
TERMS = {"xw": 0.006e-6, "rzspec": 35e-6}
SHEET = 260.0


def grid_runs(text, supplies=(3.515, 3.885, 3.7)):
    return {("typ", 27.0, supply): text for supply in supplies}


def test_resistor_value_agrees_with_the_kit_model(tmp_path):
    # one rppd of the load's size, simulated at res_typ and 27 C against the arithmetic
    deck = tmp_path / "rl.sp"
    deck.write_text("R_L of fc_latch_mirror_1\ni1 0 a 1m\nxr a 0 0 rppd w=5u l=3.3u\n"
                    ".control\nop\nlet ohms = v(a) / 1m\necho \"ohms = $&ohms\"\n.endc\n.end\n")
    simulated = spice.run(deck, spice.Corner(), expect=("ohms",), build=tmp_path)["ohms"]
    assert rppd.resistor_value(5.0, 3.3, TERMS, SHEET) == pytest.approx(simulated, rel=0.01)


def test_hand_swing_and_vce_match_the_bench_case(text):
    compared = latches.hand(MIRROR, grid_runs(text), TABLE, TERMS, SHEET)
    assert abs(compared["swing_ratio"] - 1) <= latches.SWING_TOLERANCE
    assert abs(compared["hand_vce"] - compared["vce"]) <= latches.VCE_TOLERANCE


def test_hand_swing_catches_an_even_split_and_a_doubled_tail(text):
    half = {("typ", 27.0, 3.7): re.sub(r"^(current 1 qt[a-e]) (\S+)$", lambda m: f"{m[1]} {float(m[2]) * 2:.9g}",
                                       text, flags=re.MULTILINE)}
    assert abs(latches.hand(MIRROR, half, TABLE, TERMS, SHEET)["swing_ratio"] - 1) > latches.SWING_TOLERANCE
    even = latches.hand(MIRROR, grid_runs(text), TABLE, TERMS, SHEET)["hand_swing"] * 0.5 / 0.8
    assert abs(even / latches.hand(MIRROR, grid_runs(text), TABLE, TERMS, SHEET)["swing"] - 1) > latches.SWING_TOLERANCE


def test_hand_vce_catches_a_swing_taken_from_the_wrong_level(text):
    compared = latches.hand(MIRROR, grid_runs(text), TABLE, TERMS, SHEET)
    assert abs(compared["vbe"] - compared["vce"]) > latches.VCE_TOLERANCE


def test_hand_comparison_needs_its_point(text):
    with pytest.raises(StudyError, match="no latch_mirror run at tt, 27 °C and V_S"):
        latches.hand(MIRROR, grid_runs(text, supplies=(3.515,)), TABLE, TERMS, SHEET)


def test_stress_keeps_the_least_and_greatest_in_both_orders(text):
    sampled = latch.read(text)
    low = replaced(text, "node", 1, "q_n", f"{sampled[1]['node']['cd'] + 0.31:.6f}")
    for first, second in ((text, low), (low, text)):
        runs = {("typ", 27.0, 3.515): first, ("bcs", 125.0, 3.885): second}
        groups = latches.stress(MIRROR, runs)
        assert groups["QD1"]["least"][0] == pytest.approx(0.31, abs=1e-6)
        assert groups["QD1"]["least"][1].startswith("latch_mirror, hbt/res_" + ("typ" if first is low else "bcs"))
    assert groups["QD1"]["nx"] == 1 and groups["QD1"]["devices"] == {"QD1A", "QD1B", "QD1C"}


def test_stress_leaves_out_the_hand_point(text):
    with pytest.raises(StudyError, match="no latch_mirror runs on the grid"):
        latches.stress(MIRROR, {("typ", 27.0, 3.7): text})


def test_offset_spread_of_three_instances_a_side():
    hand = dict(device=300.15, ohmic=0.0)
    card = dict(nf=1.0)
    one = npn.hand_vbe_sigma(hand, card, 0.1)
    assert fc_latch_mirror_1.pair_offset_sigma(hand, card, 0.1) == pytest.approx(one * (2 / 3) ** 0.5)
    assert fc_latch_mirror_1.pair_offset_sigma(hand, card, 0.1, instances=1) == pytest.approx(one * 2 ** 0.5)


def test_missing_netlist_stops_the_latch_study(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BUILD", tmp_path)
    with pytest.raises(StudyError, match="extracted netlist of fc_latch_mirror_1 missing"):
        latches.compose(MIRROR, MIRROR.bench(), folder=tmp_path)


# the lines of benches/fc_latch_stack_1.sp, run by followerclock.spice on the extracted fc_latch_stack_1
# and fc_bias_1 at tt, 27 C and 3.7 V
STACK_CASE = Path(__file__).parent / "cases" / "latch_stack_tt.out"


def test_stacked_latch_case():
    result, where, found, missing = latch.figures(STACK_CASE.read_text(), "fc_latch_stack_1", 27.0)
    assert missing is None
    assert result["swing_v"] == pytest.approx(0.452, abs=1e-3)
    # the output follower with its output low, V_BE + swing, and the tail at the bottom of the stack
    assert result["vce_on_max"] == pytest.approx(1.277, abs=1e-3) and where["vce_on_max"].startswith("FQ2")
    assert result["ic_nx_max_ma"] == pytest.approx(0.602, abs=1e-3) and where["ic_nx_max_ma"].startswith("QT")


def test_stacked_latch_hold_pair_takes_the_clock_pair_current():
    sampled = latch.read(STACK_CASE.read_text())
    rows = {(row.device, row.point): row for row in latch.stresses(sampled, "fc_latch_stack_1", 27.0)}
    # holding Q low, QH2A and QH2B share the current of QC2 and the data pair is off
    held = 25
    current = sampled[held]["current"]["qc2"]
    assert rows[("QH2A", held)].current + rows[("QH2B", held)].current == pytest.approx(current, rel=1e-3)
    assert rows[("QD1A", held)].current < 0.01 * current
