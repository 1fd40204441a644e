import hashlib
import json

import pytest

from followerclock.study import report
from followerclock.study.design import StudyError

VALUES = """row,where,value,unit,netlist
bias_vre_sampled,"tt, 3sigma of 200 samples",0.3785,V,layout
bias_vre_sampled,"tt, 3sigma of 200 samples",0.4165,V,layout
mirror_offset_sampled,"tt temp=27, 3sigma of 200 samples",-8.1,mV,layout
mirror_offset_sampled,"tt temp=27, 3sigma of 200 samples",7.9,mV,layout
mirror_offset_sampled,"tt temp=125, 3sigma of 200 samples",-10.6,mV,layout
mirror_offset_sampled,"tt temp=125, 3sigma of 200 samples",10.4,mV,layout
div2_half_sampled,"tt, 3sigma of 200 samples",0.405,V,layout
div2_half_sampled,"tt, 3sigma of 200 samples",0.466,V,layout
"""


def signoff_run(tmp_path, values=VALUES, verdict="OPEN", bench_text="bias deck\n"):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    bench = root / "benches" / "fc_bias_1.sp"
    bench.write_text(bench_text)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    items = [dict(name="bias_vre_sampled", status="pass", text=""), dict(name="mirror_offset_sampled", status="pass",
                                                                         text="")]
    notes = ["stretch row div2_half_sampled, met: 0.405 V (at least 0.324) at tt, 3sigma of 200 samples"]
    (folder / "report.json").write_text(json.dumps(dict(
        verdict=verdict, checks=dict(spec=dict(items=items, notes=notes)),
        inputs={"benches/fc_bias_1.sp": hashlib.sha256(b"bias deck\n").hexdigest()})))
    (folder / "spec" / "values.csv").write_text(values)
    return folder, root


def test_spread_from_the_two_bounds_of_a_row(tmp_path):
    folder, root = signoff_run(tmp_path)
    row = report.sampled_row(report.load(folder, root), "bias_vre_sampled", "tt")
    assert row["mean"] == pytest.approx(0.3975)
    assert row["sigma"] == pytest.approx(0.038 / 6)
    assert (row["low"], row["high"], row["count"]) == (0.3785, 0.4165, 200)
    assert "row bias_vre_sampled, tt, 200 samples" in row["run"]


def test_a_stretch_row_is_read_from_its_note(tmp_path):
    row = report.sampled_row(report.load(*signoff_run(tmp_path)), "div2_half_sampled", "tt")
    assert (row["low"], row["high"]) == (0.405, 0.466)
    with pytest.raises(StudyError, match="has no row div2_swing_sampled"):
        report.sampled_row(report.load(*signoff_run(tmp_path / "again")), "div2_swing_sampled", "tt")


def test_bounds_in_either_order_give_the_same_spread(tmp_path):
    lines = VALUES.splitlines()
    swapped = "\n".join(lines[:1] + [lines[2], lines[1]] + lines[3:]) + "\n"
    forward = report.sampled_row(report.load(*signoff_run(tmp_path / "a")), "bias_vre_sampled", "tt")
    backward = report.sampled_row(report.load(*signoff_run(tmp_path / "b", swapped)), "bias_vre_sampled", "tt")
    assert forward == backward


def test_each_point_of_a_row_stands_apart(tmp_path):
    signed = report.load(*signoff_run(tmp_path))
    cool = report.sampled_row(signed, "mirror_offset_sampled", "tt temp=27")
    hot = report.sampled_row(signed, "mirror_offset_sampled", "tt temp=125")
    assert cool["sigma"] == pytest.approx(16.0 / 6) and hot["sigma"] == pytest.approx(21.0 / 6)
    assert cool["mean"] == pytest.approx(-0.1) and hot["mean"] == pytest.approx(-0.1)


def test_missing_report_fails(tmp_path):
    folder, root = signoff_run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(StudyError, match="no sign-off report .*report.json"):
        report.load(folder, root)
    folder, root = signoff_run(tmp_path / "again")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(StudyError, match="no sign-off report .*values.csv"):
        report.load(folder, root)


def test_garbled_report_fails(tmp_path):
    folder, root = signoff_run(tmp_path)
    (folder / "report.json").write_text("{\"verdict\": \"OPEN\", \"checks\": ")
    with pytest.raises(StudyError, match="garbled sign-off report"):
        report.load(folder, root)
    (folder / "report.json").write_text(json.dumps(dict(verdict="OPEN", checks={}, inputs={})))
    with pytest.raises(StudyError, match="garbled sign-off report"):
        report.load(folder, root)


def test_partial_run_fails(tmp_path):
    with pytest.raises(StudyError, match="partial run"):
        report.load(*signoff_run(tmp_path, verdict="PARTIAL"))


def test_report_older_than_a_bench_fails(tmp_path):
    folder, root = signoff_run(tmp_path, bench_text="bias deck, changed\n")
    with pytest.raises(StudyError, match="benches/fc_bias_1.sp changed after the sign-off run"):
        report.load(folder, root)
    (root / "benches" / "fc_bias_1.sp").unlink()
    with pytest.raises(StudyError, match="benches/fc_bias_1.sp changed"):
        report.load(folder, root)


def test_row_not_in_the_report_fails(tmp_path):
    signed = report.load(*signoff_run(tmp_path))
    with pytest.raises(StudyError, match="no row stack_offset_sampled"):
        report.sampled_row(signed, "stack_offset_sampled", "tt temp=27")


def test_row_with_one_bound_at_a_point_fails(tmp_path):
    lines = VALUES.splitlines()
    signed = report.load(*signoff_run(tmp_path, "\n".join(lines[:2] + lines[3:]) + "\n"))
    with pytest.raises(StudyError, match="has 1 values at tt"):
        report.sampled_row(signed, "bias_vre_sampled", "tt")
    with pytest.raises(StudyError, match="has 0 values at ss"):
        report.sampled_row(signed, "mirror_offset_sampled", "ss")


def test_row_that_is_not_sampled_or_a_garbled_value_fails(tmp_path):
    plain = VALUES.replace('"tt, 3sigma of 200 samples",0.3785', '"tt temp=27",0.3785')
    with pytest.raises(StudyError, match="not a 3sigma row"):
        report.sampled_row(report.load(*signoff_run(tmp_path / "a", plain)), "bias_vre_sampled", "tt")
    garbled = VALUES.replace("0.4165", "0.41x")
    with pytest.raises(StudyError, match="garbled value of row bias_vre_sampled"):
        report.sampled_row(report.load(*signoff_run(tmp_path / "b", garbled)), "bias_vre_sampled", "tt")
