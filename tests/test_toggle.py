import io

import pytest

from followerclock import divider, spice, toggle
from followerclock.spice import Corner

EXTRACTED = spice.BUILD / "extracted"


class Fixed(toggle.Search):
    """A search whose points come from a table of half peak-to-peak values, frequency by frequency."""

    def __init__(self, halves, fine=None):
        super().__init__("unused", [])
        self.halves, self.fine, self.asked = halves, fine, []

    def point(self, freq, run=toggle.SHORT):
        self.asked.append((freq, run))
        if run == toggle.FINE:
            return divider.Judged(periods=4, divides=True, least_half_v=self.fine)
        half = self.halves(freq)
        return divider.Judged(periods=4, divides=half > 0.2, least_half_v=half)

    def free_running(self, run=toggle.SHORT):
        return 11.0


def falling(freq):
    # 0.45 V at 4 GHz, down 6 mV a GHz, so 0.324 V at 25 GHz and 0.405 V at 11.5 GHz
    return 0.45 - 0.006 * (freq - 4.0)


def test_report_prints_both_levels_and_the_free_running_output():
    out = io.StringIO()
    speed = toggle.report(Fixed(falling), "tt", out)
    figures = spice.parse(out.getvalue())
    assert speed.ghz == figures["fmax_ghz"]
    assert 24.9 < figures["fmax_ghz"] <= 25.0 and 11.4 < figures["fmax_full_ghz"] <= 11.5
    assert figures["self_oscillation_ghz"] == 11.0
    assert "list point 4 GHz: half differential peak-to-peak 0.4500 V, divides" in out.getvalue()


def test_a_dip_under_the_level_is_printed_with_the_figure():
    out = io.StringIO()
    toggle.report(Fixed(lambda freq: 0.40 if freq == 12.0 else falling(freq)), "tt", out)
    assert "list points failing under fmax at 0.405 V: none" in out.getvalue()
    out = io.StringIO()
    toggle.report(Fixed(lambda freq: 0.30 if freq == 12.0 else falling(freq)), "tt", out)
    assert "list points failing under fmax at 0.324 V: 12 GHz" in out.getvalue()


def test_no_pass_at_the_least_static_swing_is_said_and_not_fatal():
    out = io.StringIO()
    toggle.report(Fixed(lambda freq: 0.40 - 0.004 * freq), "ss", out)
    assert "no toggle rate at 0.405 V" in out.getvalue()
    assert "fmax_full_ghz" not in out.getvalue()


def test_no_pass_at_speed_fails():
    with pytest.raises(divider.DividerError, match="fails at every list point"):
        toggle.report(Fixed(lambda freq: 0.30), "tt", io.StringIO())


def test_ff_searches_its_longer_list():
    search = Fixed(lambda freq: 0.45 - 0.003 * (freq - 4.0))
    speed = toggle.report(search, "ff", io.StringIO())
    assert 45.9 < speed.ghz <= 46.0
    assert max(freq for freq, _ in search.asked) == 48.0


@pytest.mark.parametrize("fine, says", [(0.3279, None), (0.3241, None), (0.3281, "fine run"), (0.3239, "fine run")])
def test_the_fine_run_is_held_to_the_short_one(fine, says):
    # short run at fmax 0.3260 V: 2 mV either side passes, just past it fails
    search = Fixed(lambda freq: 0.3260 if freq == 20.0 else falling(freq + 5.0), fine=fine)
    faults = toggle.check_point(search, 20.0, io.StringIO())
    assert (faults == []) if says is None else any(says in fault for fault in faults)


def test_a_pass_above_or_a_fail_below_fmax_is_a_fault():
    out = io.StringIO()
    search = Fixed(lambda freq: 0.33, fine=0.33)
    assert any("passes at 1.1 fmax" in fault for fault in toggle.check_point(search, 20.0, out))
    search = Fixed(lambda freq: 0.33 if freq >= 20.0 else 0.30, fine=0.33)
    assert any("fails at 0.9 fmax" in fault for fault in toggle.check_point(search, 20.0, io.StringIO()))


def test_deck_sets_every_parameter_and_the_tolerance(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    path = toggle.deck(tmp_path / "run", 20.0, toggle.FINE, [header])
    text = path.read_text()
    assert ".param freq=20 cycles=20 judged=10 points=128" in text
    assert ".options reltol=0.0001" in text and f".include {header}" in text
    assert (tmp_path / "run" / ".spiceinit").is_file()
    free = toggle.deck(tmp_path / "free", 10.0, toggle.SHORT, [header], free=True).read_text()
    assert "amplitude=0 " in free and "cycles=30 judged=15" in free


def test_deck_with_a_missing_include_or_parameter_fails(tmp_path, monkeypatch):
    with pytest.raises(toggle.ToggleError, match="missing"):
        toggle.deck(tmp_path, 20.0, toggle.SHORT, [tmp_path / "none.spice"])
    bench = tmp_path / "bench.sp"
    bench.write_text(toggle.DECK.read_text().replace("points=100", "steps=100"))
    monkeypatch.setattr(toggle, "DECK", bench)
    with pytest.raises(toggle.ToggleError, match="no parameter points"):
        toggle.deck(tmp_path, 20.0, toggle.SHORT, [])


def test_main_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        toggle.main()


def test_short_run_agrees_with_the_long_one_near_the_ss_limit(tmp_path):
    # the search's short run against 60 cycles of 100 points, both at ss and 20 GHz on the extracted cell
    header = tmp_path / "header.spice"
    header.write_text(spice.header(Corner(hbt="wcs", res="wcs", cap="wcs", temp=125.0, vdd=3.515)))
    netlists = [header, EXTRACTED / "fc_div2_1.spice", EXTRACTED / "fc_bias_1.spice"]
    search = toggle.Search(tmp_path / "runs", netlists)
    short, long = search.point(20.0), search.point(20.0, toggle.LONG)
    assert short.divides and long.divides
    assert short.least_half_v == pytest.approx(long.least_half_v, abs=toggle.HALF_TOLERANCE)


def test_self_oscillation_agrees_with_a_fine_run_at_tt(tmp_path):
    # the free-running loop again at four times the points a cycle and reltol 1e-4, within 2%
    header = tmp_path / "header.spice"
    header.write_text(spice.header(Corner(temp=27.0, vdd=3.7)))
    netlists = [header, EXTRACTED / "fc_div2_1.spice", EXTRACTED / "fc_bias_1.spice"]
    short = toggle.Search(tmp_path / "short", netlists).free_running()
    fine = toggle.Search(tmp_path / "fine", netlists).free_running(toggle.FINE)
    assert 10.0 < short < 25.0
    assert short == pytest.approx(fine, rel=0.02)
