import json
from pathlib import Path
import shutil
import subprocess

import pytest

from followerclock import spice
import bench_figures

MUTATIONS = Path(__file__).parent / "cases" / "mutations"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # every bench with a deck once at tt, about 15 s on two cores
    return bench_figures.run_all(bench_figures.built(), tmp_path_factory.mktemp("benches"))


def test_every_bench_prints_the_figures_of_its_case(runs):
    case = bench_figures.load()
    assert set(runs) == set(case)
    for name, found in runs.items():
        assert bench_figures.differences(found, case[name]) == [], name


def test_a_bench_without_a_deck_belongs_to_a_cell_not_built_yet():
    pending = (spice.ROOT / "signoff" / "pending").read_text()
    unbuilt = [line.split()[0].removeprefix("plan:cell:") for line in pending.splitlines()
               if line.startswith("plan:cell:")]
    for name, entry in bench_figures.benches().items():
        if name not in bench_figures.built() and "command" not in entry:
            assert any(Path(entry["deck"]).stem.startswith(cell) for cell in unbuilt), name


def test_difference_just_past_the_fourth_digit_is_found():
    case = dict(icc_ma=0.821191, offset_mv=-0.00120452)
    assert bench_figures.differences(dict(icc_ma=0.8216, offset_mv=-0.0012049), case) == []
    assert bench_figures.differences(dict(icc_ma=0.8217, offset_mv=-0.00120452), case) == [
        "icc_ma: 0.8217, case 0.821191"]
    assert bench_figures.differences(dict(icc_ma=0.821191, offset_mv=-0.0012052), case) == [
        "offset_mv: -0.0012052, case -0.00120452"]
    assert bench_figures.differences(dict(icc_ma=0.821191), case) == ["offset_mv: not printed"]
    assert bench_figures.differences(case | dict(swing_v=0.44), case) == ["swing_v: not in the case"]


def test_case_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="bench case missing"):
        bench_figures.load(tmp_path / "case.json")
    (tmp_path / "case.json").write_text("{")
    with pytest.raises(json.JSONDecodeError):
        bench_figures.load(tmp_path / "case.json")
    (tmp_path / "case.json").write_text(json.dumps(dict(corner="nokit", benches={})))
    with pytest.raises(ValueError, match="not a case of the benches"):
        bench_figures.load(tmp_path / "case.json")


@pytest.mark.parametrize("mutation, bench, figure", [
    ("mux_current_scale", "mux2", "icc_ma"),
    ("mux_source_dropped", "mux2", None),
    ("latch_stack_level", "latch_stack", None),
])
def test_a_changed_bench_differs_from_its_case(tmp_path, mutation, bench, figure):
    copy = tmp_path / "copy"
    shutil.copytree(spice.ROOT / "benches", copy / "benches")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(MUTATIONS / f"{mutation}.patch")], check=True)
    try:
        found = bench_figures.run(bench_figures.benches()[bench], tmp_path / "runs", root=copy)
    except (spice.SpiceError, RuntimeError):
        return
    lines = bench_figures.differences(found, bench_figures.load()[bench])
    assert lines
    if figure:
        assert [line.split(":")[0] for line in lines] == [figure]
