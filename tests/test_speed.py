import json
import re
from pathlib import Path

import pytest

from followerclock import divider, spice
from followerclock.study import speed
from followerclock.study.design import StudyError

EXTRACTED = spice.BUILD / "extracted" / "fc_latch_mirror_1.spice"


def lines_of(path):
    return Path(path).read_text().splitlines()


def tails(path):
    return [line for line in lines_of(path) if re.match(r"^\S+\s+tc\s+VB\s", line)]


def test_variant_keeps_wiring_and_changes_only_the_tail_and_loads(tmp_path):
    drawn = lines_of(speed.netlist(folder=tmp_path))
    assert drawn == lines_of(EXTRACTED)
    fewer = speed.netlist(units=3, folder=tmp_path)
    assert len(tails(fewer)) == 3
    more = speed.netlist(units=6, load=160.0, folder=tmp_path)
    assert len(tails(more)) == 6 and any(line.startswith("XREV5 ") for line in lines_of(more))
    loads = [line for line in lines_of(more) if re.match(r"^\S+\s+VCC\s+Q(_N)?\s+VEE\s+rppd", line)]
    length = (160.0 - speed.LOAD_ENDS) / speed.LOAD_SLOPE
    assert len(loads) == 2 and all(f"l={length:.3f}u w=5u" in line for line in loads)
    # every capacitor of the extraction is kept
    assert sum(line.startswith("C") for line in lines_of(more)) == sum(line.startswith("C") for line in drawn)


def test_load_formula_gives_the_drawn_load():
    # the drawn 5 um by 3.3 um load, about 185 ohm at res_typ
    assert speed.LOAD_ENDS + speed.LOAD_SLOPE * 3.3 == pytest.approx(185.2, abs=0.5)


def test_variant_needs_the_extracted_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BUILD", tmp_path)
    with pytest.raises(StudyError, match="extracted netlist of fc_latch_mirror_1 missing"):
        speed.netlist(folder=tmp_path)


def test_variant_refuses_a_cell_without_five_units(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    text = "\n".join(line for line in lines_of(EXTRACTED) if not re.match(r"^XQTE\s", line))
    (tmp_path / "extracted" / "fc_latch_mirror_1.spice").write_text(text + "\n")
    monkeypatch.setattr(spice, "BUILD", tmp_path)
    with pytest.raises(StudyError, match="has 4 tail sources on VB, want 5"):
        speed.netlist(folder=tmp_path / "out")


def test_deck_sets_every_parameter(tmp_path):
    path = speed.deck(speed.Point("ss", 21.5, edge=2e-11, wire=30.0, points=200), folder=tmp_path)
    text = path.read_text()
    assert re.search(r"\.param freq=21\.5 cycles=60 judged=30 points=200", text)
    assert ".param edge=2e-11" in text and re.search(r"\.param wire=30 ", text)
    mux = speed.deck(speed.Point("ss", 22.0, mux=True, clock_wire=20.0), folder=tmp_path).read_text()
    assert re.search(r"clock_wire=20 ", mux) and "fc_mux2_1.spice" in mux


def test_report_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(StudyError, match="speed study report missing"):
        speed.load(tmp_path / "speed.json")
    (tmp_path / "speed.json").write_text("{")
    with pytest.raises(StudyError, match="garbled"):
        speed.load(tmp_path / "speed.json")
    found = json.loads(speed.REPORT.read_text())
    del found["corners"]["ff"]
    (tmp_path / "speed.json").write_text(json.dumps(found))
    with pytest.raises(StudyError, match="lacks the corners ff"):
        speed.load(tmp_path / "speed.json")
    del found["mux"]
    (tmp_path / "speed.json").write_text(json.dumps(found))
    with pytest.raises(StudyError, match="has no mux"):
        speed.load(tmp_path / "speed.json")


# the two readings of the output time constant part at ff: the step there is not that of one pole, which
# the study has not explained
LISTED_MISSES = {"output time constant by AC pole against a small step at ff, |ratio - 1|"}


def test_committed_report_meets_its_checks_but_the_listed_misses():
    found = speed.load()
    assert found["command"] == speed.COMMAND
    assert {check["name"] for check in found["checks"] if not check["met"]} == LISTED_MISSES
    assert {check["name"].split(" at ")[0] for check in found["checks"]} >= {
        "supply current of the divider", "CK to Q"}


def test_context_says_whether_the_mux_needs_a_buffer():
    found = speed.load()
    passing = json.loads(json.dumps(found))
    for row in passing["mux"]:
        row.update(half_v=0.4, divides=True)
    assert speed.context(passing)["speed_mux_passes"]
    failing = json.loads(json.dumps(found))
    failing["mux"][-1].update(half_v=divider.FULL_AT_SPEED - 0.001, divides=True)
    assert not speed.context(failing)["speed_mux_passes"]


def test_target_verdict_follows_the_ss_toggle_rate():
    found = json.loads(speed.REPORT.read_text())
    found["corners"]["ss"]["fmax_full_ghz"] = found["target_ghz"] - 0.01
    assert not speed.context(found)["speed_met"]
    found["corners"]["ss"]["fmax_full_ghz"] = found["target_ghz"]
    assert speed.context(found)["speed_met"]


def test_target_point_at_tt_agrees_with_the_committed_report(tmp_path):
    # one divider run of the study again, about a minute on one core
    result = speed.run(speed.Point("tt", speed.TARGET_GHZ), folder=tmp_path)
    committed = speed.load()["corners"]["tt"]
    assert result["judged"].divides is committed["target_divides"]
    assert result["judged"].least_half_v == pytest.approx(committed["target_half_v"], abs=1e-3)


def test_committed_report_was_made_by_the_study_as_it_stands():
    assert speed.stale(speed.load()) == []


def test_report_of_another_study_is_stale():
    found = speed.load()
    moved = json.loads(json.dumps(found))
    for run in moved["runs"]:
        run["wire"] = 49.0
    lines = speed.stale(moved)
    assert any(line.endswith("is missing") for line in lines)
    assert any(line.endswith("is not one of the study's") for line in lines)
    fewer = json.loads(json.dumps(found))
    dropped = fewer["runs"].pop()
    assert speed.stale(fewer) == [f"run {speed.Point(**dropped).tag} is missing"]
    other = json.loads(json.dumps(found))
    other["parameters"]["steps"] += 1
    assert speed.stale(other) == ["parameter steps differs"]
    other["parameters"]["benches"]["fc_latch_mirror_1_divider.sp"] = "0" * 64
    assert "parameter benches differs" in speed.stale(other)
    garbled = json.loads(json.dumps(found))
    garbled["runs"][0]["length"] = 50.0
    assert speed.stale(garbled)[-1].startswith("a run of the report is garbled")
