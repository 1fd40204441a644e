import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from followerclock import spice
from followerclock.cells import CELLS
from followerclock.study.design import with_netlists

CONFIG = spice.ROOT / "signoff" / "cml.toml"
CASE = Path(__file__).parent / "cases" / "bench_figures_tt.json"
COMMAND = "python3 tests/bench_figures.py"
TT = spice.Corner(hbt="typ", res="typ", cap="typ", temp=27.0, vdd=3.7)
# the bias cell's cold start takes about 13 s
TIMEOUT = 120.0


def benches(config=CONFIG):
    with open(config, "rb") as file:
        return {entry["name"]: entry for entry in tomllib.load(file)["bench"]}


def run(entry, folder, root=spice.ROOT):
    """The printed figures of one bench at tt on the extracted cells, and those of its post script."""
    deck = Path(root) / entry["deck"]
    folder = Path(folder) / entry["name"]
    # every cell, as signoff gives them, because a bench may load its cell with another
    netlists = [spice.BUILD / "extracted" / f"{cell}.spice" for cell in CELLS]
    for netlist in netlists:
        if not netlist.is_file():
            raise FileNotFoundError(f"extracted netlist missing: {netlist} (run make extract)")
    path = with_netlists(deck, netlists, folder)
    figures, output = spice.run(path, TT, build=folder, with_output=True, timeout=TIMEOUT)
    if "post" in entry:
        # the post script reads the log where signoff leaves it
        where = spice.run_folder(path, TT, build=folder)
        (where / "run.log").write_text(output)
        environment = dict(os.environ, SIGNOFF_DIR=str(where), SIGNOFF_TEMP=f"{TT.temp:g}")
        result = subprocess.run(entry["post"].split(), cwd=spice.ROOT, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
        if result.returncode != 0:
            raise RuntimeError(f"{entry['post']} failed on {entry['name']}: {result.stderr.strip()}")
        figures |= spice.parse(result.stdout)
    return figures


def run_all(names, folder, workers=2):
    entries = benches()
    with ThreadPoolExecutor(workers) as pool:
        jobs = {name: pool.submit(run, entries[name], folder) for name in names}
        return {name: job.result() for name, job in jobs.items()}


def built(config=CONFIG):
    # a command bench, such as the toggle search, is a search of many runs that only signoff makes
    return [name for name, entry in benches(config).items() if "deck" in entry and (spice.ROOT / entry["deck"]).is_file()]


def differences(found, case):
    """Every figure of a bench that is missing, new, or off the case beyond its fourth significant digit."""
    lines = [f"{name}: not printed" for name in sorted(set(case) - set(found))]
    lines += [f"{name}: not in the case" for name in sorted(set(found) - set(case))]
    for name in sorted(set(found) & set(case)):
        if abs(found[name] - case[name]) > 5e-4 * abs(case[name]):
            lines.append(f"{name}: {found[name]:.6g}, case {case[name]:.6g}")
    return lines


def load(path=CASE):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"bench case missing: {path} (run {COMMAND} --write)")
    found = json.loads(path.read_text())
    if found.get("corner") != TT.label or not isinstance(found.get("benches"), dict):
        raise ValueError(f"{path.name} is not a case of the benches at {TT.label}")
    return found["benches"]


def main(argv):
    if argv != ["--write"]:
        sys.exit(f"usage: {COMMAND} --write")
    found = run_all(built(), spice.BUILD / "bench_figures")
    CASE.write_text(json.dumps(dict(written_by=COMMAND, corner=TT.label, benches=found), indent=1, sort_keys=True)
                    + "\n")
    print(f"wrote {CASE.relative_to(spice.ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
