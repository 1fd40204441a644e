import re
from pathlib import Path

import pytest

from followerclock import mux, spice
from followerclock.latch import BenchError, read, stresses, tail_current, conducting

from benchlines import replaced

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# the bench lines of run.log from benches/fc_mux2_1.sp on the extracted cells at tt, 27 C and 3.7 V:
# signoff sim signoff/cml.toml mux2 --corner tt --at temp=27 --at vdd=3.7
CASE = CASES / "mux2_tt.out"


@pytest.fixture
def text():
    return CASE.read_text()


def test_typical_case(text):
    result, where, found, missing = mux.figures(text, 27.0)
    assert missing is None
    assert 0.43 < result["swing_v"] < 0.45
    assert 0.40 < result["vce_on_min"] < 0.44 and where["vce_on_min"].startswith(("QA", "QB"))
    assert where["vce_on_max"].startswith("FS")
    assert result["ic_nx_max_ma"] == pytest.approx(0.6, abs=0.02) and where["ic_nx_max_ma"].startswith("QT")
    assert len(found) == 4 and all(len(outputs) == 2 for outputs in found.values())


def test_every_device_is_judged_in_every_state(text):
    rows = stresses(read(text, mux.STATES), mux.CELL, 27.0, mux.STATES)
    assert len(rows) == 10 * len(mux.STATES)
    assert {row.state for row in rows} == set(mux.STATES.values())


def test_selected_pair_conducts_and_the_other_does_not(text):
    sampled = read(text, mux.STATES)
    on = conducting(stresses(sampled, mux.CELL, 27.0, mux.STATES), sampled, mux.CELL)
    at = {(row.device, row.point) for row in on}
    assert ("QA1", 8) in at and ("QSA", 8) in at and ("QB1", 8) not in at and ("QB2", 8) not in at
    assert ("QB1", 78) in at and ("QSB", 78) in at and ("QA1", 78) not in at and ("QSA", 78) not in at


def test_conducting_threshold_is_one_percent_of_the_tail(text):
    # QB2 has B_N high at point 8 but its pair is not selected, so only the probe decides
    sampled = read(text, mux.STATES)
    tail = tail_current(sampled, mux.CELL, 8)
    for share, expected in ((0.0101, True), (0.0099, False)):
        changed = read(replaced(text, "current", 8, "qb2", f"{share * tail:.9g}"), mux.STATES)
        on = conducting(stresses(changed, mux.CELL, 27.0, mux.STATES), changed, mux.CELL)
        assert any(row.device == "QB2" and row.point == 8 for row in on) is expected


def test_least_vce_follows_the_lower_device_in_both_orders(text):
    sampled = read(text, mux.STATES)
    # QA1 conducts at point 8 with Y_N low, QB2 at point 48 with Y low
    first = replaced(text, "node", 8, "y_n", f"{sampled[8]['node']['ea'] + 0.29:.6f}")
    first = replaced(first, "node", 48, "y", f"{sampled[48]['node']['eb'] + 0.295:.6f}")
    result, where, _, _ = mux.figures(first, 27.0)
    assert result["vce_on_min"] == pytest.approx(0.29, abs=1e-6) and where["vce_on_min"].startswith("QA1")
    second = replaced(text, "node", 8, "y_n", f"{sampled[8]['node']['ea'] + 0.295:.6f}")
    second = replaced(second, "node", 48, "y", f"{sampled[48]['node']['eb'] + 0.29:.6f}")
    result, where, _, _ = mux.figures(second, 27.0)
    assert result["vce_on_min"] == pytest.approx(0.29, abs=1e-6) and where["vce_on_min"].startswith("QB2")


def test_greatest_vce_follows_the_higher_device_in_both_orders(text):
    # QT at point 8, and FSN at point 48, where S_N is low
    sampled = read(text, mux.STATES)
    for tail, follower, device in ((1.41, 1.40, "QT"), (1.40, 1.41, "FSN")):
        changed = replaced(text, "node", 8, "tc", f"{sampled[8]['node']['et'] + tail:.6f}")
        changed = replaced(changed, "node", 48, "sn", f"{sampled[48]['node']['vcc'] - follower:.6f}")
        result, where, _, _ = mux.figures(changed, 27.0)
        assert result["vce_on_max"] == pytest.approx(1.41, abs=1e-6) and where["vce_on_max"].startswith(device)


def test_off_device_extremes_in_both_orders(text):
    sampled = read(text, mux.STATES)
    # QSB is off at point 8 and QSA at point 78; their collectors are the idle pairs' emitters
    for point, device, net in ((8, "QSB", "eb"), (78, "QSA", "ea")):
        other_point, other_net = (78, "ea") if point == 8 else (8, "eb")
        base = sampled[point]["node"]["sp" if device == "QSB" else "sn"]
        other_base = sampled[other_point]["node"]["sn" if device == "QSB" else "sp"]
        changed = replaced(text, "node", point, net, f"{base + 3.81:.6f}")
        changed = replaced(changed, "node", other_point, other_net, f"{other_base + 3.7:.6f}")
        result, where, _, _ = mux.figures(changed, 27.0)
        assert result["vcb_off_max"] == pytest.approx(3.81, abs=1e-6) and where["vcb_off_max"].startswith(device)


def test_greatest_reverse_vbe_in_both_orders(text):
    sampled = read(text, mux.STATES)
    # the idle pair's emitter raised over its low base: QB1 at point 8 (B low), QA1 at point 48 (A low)
    high = {8: ("eb", "b"), 48: ("ea", "a")}
    for first, second in ((8, 48), (48, 8)):
        changed = replaced(text, "node", first, high[first][0], f"{sampled[first]['node'][high[first][1]] + 1.01:.6f}")
        changed = replaced(changed, "node", second, high[second][0],
                           f"{sampled[second]['node'][high[second][1]] + 0.9:.6f}")
        result, where, _, _ = mux.figures(changed, 27.0)
        assert result["vbe_rev_max"] == pytest.approx(1.01, abs=1e-6)
        assert where["vbe_rev_max"] == ("QB1, " if first == 8 else "QA1, ") + mux.STATES[first]


def test_current_density_in_both_orders(text):
    for first, second in (("qt", "ql"), ("ql", "qt")):
        changed = replaced(text, "current", 18, first, "1.51e-3")
        changed = replaced(changed, "current", 18, second, "1.4e-3")
        result, where, _, _ = mux.figures(changed, 27.0)
        assert result["ic_nx_max_ma"] == pytest.approx(1.51, abs=1e-6) and where["ic_nx_max_ma"].startswith(first.upper())


def test_swing_is_the_one_farthest_from_the_library_swing_in_both_orders(text):
    sampled = read(text, mux.STATES)
    low = replaced(text, "node", 18, "y", f"{sampled[28]['node']['y'] + 0.404:.6f}")
    low = replaced(low, "node", 68, "y_n", f"{sampled[58]['node']['y_n'] - 0.49:.6f}")
    result, where, _, _ = mux.figures(low, 27.0)
    assert result["swing_v"] == pytest.approx(0.404, abs=1e-6) and where["swing_v"] == "Y, A selected, B high"
    high = replaced(text, "node", 18, "y", f"{sampled[28]['node']['y'] + 0.41:.6f}")
    high = replaced(high, "node", 68, "y_n", f"{sampled[58]['node']['y_n'] - 0.496:.6f}")
    result, where, _, _ = mux.figures(high, 27.0)
    assert result["swing_v"] == pytest.approx(0.496, abs=1e-6) and where["swing_v"] == "Y_N, B selected, A high"


def test_missing_state_fails(text):
    kept = "\n".join(line for line in text.splitlines() if not line.split()[1:2] == ["78"])
    with pytest.raises(BenchError, match="no bench lines for points 78"):
        mux.figures(kept, 27.0)


def test_garbled_line_fails(text):
    with pytest.raises(BenchError, match="garbled node line"):
        mux.figures(replaced(text, "node", 38, "y", "0.4x"), 27.0)
    with pytest.raises(BenchError, match="non-finite current value"):
        mux.figures(replaced(text, "current", 38, "qt", "nan"), 27.0)


def test_missing_output_fails(text):
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("node 58 y_n "))
    with pytest.raises(BenchError, match="point 58: no voltage for y_n"):
        mux.figures(kept, 27.0)


def test_missing_probe_leaves_out_the_device_figures(text):
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("node 28 cl "))
    result, _, _, missing = mux.figures(kept, 27.0)
    assert "point 28: no voltage for net cl" in missing and set(result) == {"swing_v"}


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text(text)
    mux.main([str(tmp_path)])
    printed = capsys.readouterr().out
    for name in ("swing_v", "vce_on_max", "vce_on_min", "vcb_off_max", "vbe_rev_max", "ic_nx_max_ma"):
        assert re.search(rf"^{name} = \S+$", printed, re.MULTILINE), name


def test_post_script_without_a_log_or_a_temperature_fails(tmp_path, monkeypatch, text):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit, match="no bench log"):
        mux.main([str(tmp_path)])
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP is not set"):
        mux.main([str(tmp_path)])


def test_post_script_fails_on_a_garbled_log(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text(replaced(text, "node", 8, "y", "garbage"))
    with pytest.raises(SystemExit, match="garbled node line"):
        mux.main([str(tmp_path)])


# select bench

def select_deck(tmp_path, load):
    # the schematics stand in for the extracted cells that signoff supplies, with the mux's loads cut
    # to about 340 ohm, so that its static swing of about 0.2 V never reaches the full swing at speed
    cells = tmp_path / "cells.spice"
    mux_text = (ROOT / "cells/fc_mux2_1/fc_mux2_1.spice").read_text().replace("l=5.38u", f"l={load}u")
    cells.write_text("\n".join((ROOT / f"cells/{name}/{name}.spice").read_text()
                               for name in ("fc_bias_1", "fc_latch_mirror_1")) + "\n" + mux_text)
    title, _, body = (ROOT / "benches/fc_mux2_1_select.sp").read_text().partition("\n")
    deck = tmp_path / "select.sp"
    deck.write_text(f"{title}\n.include {cells}\n{body}")
    return deck


def test_select_bench_without_full_swing_gives_no_figure(tmp_path):
    corner = spice.Corner(hbt="typ", res="typ", cap="typ", temp=27.0, vdd=3.7)
    with pytest.raises(spice.SpiceError):
        spice.run(select_deck(tmp_path, 2.5), corner, expect=("settle_ps",), build=tmp_path)
    folder = next(tmp_path.glob("spice/*"))
    assert not re.search(r"^settle_ps[ \t]*=[ \t]*\S", (folder / "run.out").read_text(), re.MULTILINE)
    assert re.search(r"measure\s+at_speed", (folder / "run.err").read_text())
