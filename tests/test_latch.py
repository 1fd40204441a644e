import re
from pathlib import Path

import pytest

from followerclock import latch

CASE = Path(__file__).parent / "cases" / "latch_mirror_tt.out"
CELL = "fc_latch_mirror_1"


@pytest.fixture
def text():
    return CASE.read_text()


def replaced(text, kind, point, name, value):
    pattern = re.compile(rf"^{kind} {point} {name} \S+$", re.MULTILINE)
    assert pattern.search(text), (kind, point, name)
    return pattern.sub(f"{kind} {point} {name} {value}", text)


def test_typical_case(text):
    result, where, _ = latch.figures(text, CELL, 27.0)
    assert 0.41 < result["swing_v"] < 0.44
    assert 0.39 < result["vce_on_min"] < 0.42 and where["vce_on_min"].startswith("QD")
    assert result["vbe_rev_max"] < 0
    assert result["ic_nx_max_ma"] == pytest.approx(0.900, abs=2e-3) and where["ic_nx_max_ma"].startswith("QH")


def test_pair_device_takes_its_share_of_the_stage(text):
    sampled = latch.read(text)
    rows = {(row.device, row.point): row for row in latch.stresses(sampled, CELL, 27.0)}
    stage = sum(sampled[18]["current"][name] for name in ("t1a", "t1b", "t1c"))
    assert rows["QD1A", 18].current == pytest.approx(stage / 3, rel=1e-4)
    assert rows["QD2A", 18].current < 1e-6 * stage


def test_least_vce_follows_the_lower_device_in_both_orders(text):
    # QD1 conducts at point 18; a collector 10 mV under its emitter plus 0.3 V sets the least either way
    sampled = latch.read(text)
    emitter = sampled[18]["node"]["cd"]
    lowered = replaced(text, "node", 18, "q_n", f"{emitter + 0.29:.6f}")
    result, where, _ = latch.figures(lowered, CELL, 27.0)
    assert result["vce_on_min"] == pytest.approx(0.29, abs=1e-6) and where["vce_on_min"].startswith("QD1")

    # the same on the hold pair at point 58, with QD1 back to normal
    emitter = sampled[58]["node"]["ch"]
    other = replaced(text, "node", 58, "q", f"{emitter + 0.28:.6f}")
    result, where, _ = latch.figures(other, CELL, 27.0)
    assert result["vce_on_min"] == pytest.approx(0.28, abs=1e-6) and where["vce_on_min"].startswith("QH2")


def test_greatest_vce_follows_the_higher_device_in_both_orders(text):
    sampled = latch.read(text)
    tail = replaced(text, "node", 18, "tc", f"{sampled[18]['node']['eta'] + 1.39:.6f}")
    result, where, _ = latch.figures(tail, CELL, 27.0)
    assert result["vce_on_max"] == pytest.approx(1.39, abs=1e-6) and where["vce_on_max"].startswith("QT")
    follower = replaced(text, "node", 18, "n1", f"{sampled[18]['node']['vcc'] - 1.38:.6f}")
    result, where, _ = latch.figures(follower, CELL, 27.0)
    assert where["vce_on_max"].startswith(("F1", "T1", "D1"))


def test_conducting_threshold_is_one_percent_of_the_tail(text):
    sampled = latch.read(text)
    tail = latch.tail_current(sampled, CELL, 18)
    for share, expected in ((0.0101, True), (0.0099, False)):
        changed = replaced(text, "current", 18, "f2", f"{share * tail:.9g}")
        rows = latch.stresses(latch.read(changed), CELL, 27.0)
        on = latch.conducting(rows, latch.read(changed), CELL)
        assert any(row.device == "F2" and row.point == 18 for row in on) is expected


def test_swing_is_the_one_farthest_from_the_library_swing_in_both_orders(text):
    sampled = latch.read(text)
    low = replaced(text, "node", 178, "q", f"{sampled[78]['node']['q'] + 0.40:.6f}")
    result, where, _ = latch.figures(low, CELL, 27.0)
    assert result["swing_v"] == pytest.approx(0.40, abs=1e-6) and where["swing_v"] == "Q, hold, D disagrees"
    high = replaced(text, "node", 18, "q", f"{sampled[38]['node']['q'] + 0.51:.6f}")
    result, where, _ = latch.figures(high, CELL, 27.0)
    assert result["swing_v"] == pytest.approx(0.51, abs=1e-6) and where["swing_v"] == "Q, transparent"


def test_balance_takes_the_larger_difference_in_both_orders():
    found = {"transparent": {"Q": 0.42, "Q_N": 0.42}, "hold, D agrees": {"Q": 0.43, "Q_N": 0.42},
             "hold, D disagrees": {"Q": 0.42, "Q_N": 0.40}}
    assert latch.balance_pct(found) == pytest.approx(100 * 0.02 / 0.42)
    found["hold, D agrees"]["Q"], found["hold, D disagrees"]["Q_N"] = 0.38, 0.42
    assert latch.balance_pct(found) == pytest.approx(100 * 0.04 / 0.42)


def test_missing_state_fails(text):
    kept = "\n".join(line for line in text.splitlines() if not line.split()[1:2] == ["178"])
    with pytest.raises(latch.BenchError, match="no bench lines for points 178"):
        latch.figures(kept, CELL, 27.0)


def test_missing_node_fails(text):
    kept = "\n".join(line for line in text.splitlines() if line != next(
        line for line in text.splitlines() if line.startswith("node 58 ch ")))
    with pytest.raises(latch.BenchError, match="no voltage for net ch"):
        latch.figures(kept, CELL, 27.0)


def test_garbled_value_fails(text):
    with pytest.raises(latch.BenchError, match="garbled node line"):
        latch.figures(replaced(text, "node", 18, "q", "3.7V"), CELL, 27.0)
    with pytest.raises(latch.BenchError, match="garbled current line"):
        latch.figures(replaced(text, "current", 18, "t1a", ""), CELL, 27.0)


def test_missing_tail_probe_fails(text):
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("current 18 qtb "))
    with pytest.raises(latch.BenchError, match="QTB has no current probe"):
        latch.figures(kept, CELL, 27.0)


def test_post_script_needs_its_log_and_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="no bench log"):
        latch.main([str(tmp_path)])
    (tmp_path / "run.log").write_text(CASE.read_text())
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        latch.main([str(tmp_path)])


def test_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text(CASE.read_text())
    latch.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert printed.count("swing_v = ") == 1
    for name in ("balance_pct", "vce_on_max", "vce_on_min", "vcb_off_max", "vbe_rev_max", "ic_nx_max_ma"):
        assert re.search(rf"^{name} = \S+$", printed, re.MULTILINE)
