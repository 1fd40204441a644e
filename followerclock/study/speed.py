import hashlib
import json
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from followerclock import divider, spice
from followerclock.cells import fc_latch_mirror_1
from followerclock.study.design import COMPOSED, StudyError, with_netlists

CELL = "fc_latch_mirror_1"
BENCH = spice.ROOT / "benches" / f"{CELL}_divider.sp"
MUX_BENCH = spice.ROOT / "benches" / f"{CELL}_divider_mux.sp"
OUTPUT_BENCH = spice.ROOT / "benches" / f"{CELL}_output.sp"
REPORT = spice.ROOT / "doc" / "speed.json"
COMMAND = "python3 -m followerclock.study.speed"

CORNERS = {
    "tt": spice.Corner(hbt="typ", res="typ", cap="typ", temp=27.0, vdd=3.7),
    "ss": spice.Corner(hbt="wcs", res="wcs", cap="wcs", temp=125.0, vdd=3.515),
    "ff": spice.Corner(hbt="bcs", res="bcs", cap="bcs", temp=-40.0, vdd=3.885),
}

TARGET_GHZ = 22.0
# only stops a hung ngspice: the runs at four times the points a cycle take a few minutes on a loaded machine
GUARD = 900.0
# bisection of the toggle rate: a passing low end, a failing high end and a fixed number of halvings;
# ff, at -40 C, still divides at 36 GHz
SEARCH = dict(low=4.0, high=36.0, steps=7)
HIGH_END = dict(ff=52.0)
# the clock of the CK-to-Q and energy runs: CML edges at a frequency well below the toggle limit
SLOW_GHZ = 5.0
CML_EDGE = 20e-12
# clock edges (20% to 80%) tried at 1 GHz, and sine clocks at low frequency
EDGES = (100e-12, 150e-12)
SINE_LOW_GHZ = (1.0, 2.0)
# mux to divider: abutted cells, and across a block
CLOCK_WIRES = (20.0, 200.0)
# the CK-to-Q run again at four times the points a cycle must agree within this
CKQ_TOLERANCE = 0.5e-12
# the swing at speed at the ss target against a run at four times the points a cycle, in V
HALF_TOLERANCE = 2e-3
# the energy at the target against that of the slow run, both from the mean supply current
ENERGY_TOLERANCE = 0.03
# the output time constant by its AC pole against a small step
TAU_TOLERANCE = 0.1

# tail units and load resistance of the sweep, R_L for the same static swing unless scaled
UNITS = (3, 4, 5, 6)
LOAD_SCALES = (0.85, 1.15)
LOAD_WIDTH, LOAD_LENGTH = fc_latch_mirror_1.LOAD
# rppd 5 um wide: ohms = LOAD_ENDS + LOAD_SLOPE * length in um, from the kit model at res_typ
LOAD_ENDS = 13.9
LOAD_SLOPE = 51.9
DRAWN_LOAD = LOAD_ENDS + LOAD_SLOPE * LOAD_LENGTH


@dataclass(frozen=True)
class Point:
    corner: str
    freq: float
    edge: float = 0.0
    wire: float = 50.0
    points: int = 100
    units: int = 5
    load: float | None = None
    mux: bool = False
    clock_wire: float = 200.0

    @property
    def tag(self):
        tag = f"{self.corner}-{self.freq:g}g-e{self.edge * 1e12:g}-w{self.wire:g}-p{self.points}-u{self.units}"
        if self.load is not None:
            tag += f"-l{self.load:g}"
        return tag + (f"-mux{self.clock_wire:g}" if self.mux else "")


def netlist(units=5, load=None, folder=COMPOSED / "speed"):
    """The extracted latch with tail units taken away or added in parallel and R_L drawn to a new length.

    The wiring stays that of the drawn cell, so a variant is the same layout with another current. A unit
    taken away keeps its emitter resistor, which holds the extracted emitter net at VEE.
    """
    source = spice.BUILD / "extracted" / f"{CELL}.spice"
    if not source.is_file():
        raise StudyError(f"extracted netlist of {CELL} missing: {source} (run make extract)")
    lines = source.read_text().splitlines()
    tails = [line for line in lines if re.match(r"^\S+\s+tc\s+VB\s+\S+\s+VEE\s+npn13g2\b", line, re.IGNORECASE)]
    if len(tails) != 5:
        raise StudyError(f"{CELL} has {len(tails)} tail sources on VB, want 5")
    emitter = tails[0].split()[3]
    resistor = [line for line in lines if re.match(rf"^\S+\s+({emitter}\s+VEE|VEE\s+{emitter})\s+VEE\s+rppd\b", line)]
    if len(resistor) != 1:
        raise StudyError(f"no single emitter resistor on {emitter} in {CELL}")

    out = [line for line in lines if line not in tails[units:]]
    added = []
    for index in range(5, units):
        net = f"etv{index}"
        added.append(re.sub(rf"^\S+(\s+tc\s+VB\s+){emitter}\b", rf"XQTV{index}\g<1>{net}", tails[0]))
        added.append(re.sub(rf"^\S+\s+", f"XREV{index} ", resistor[0]).replace(f" {emitter} ", f" {net} "))
    if load is not None:
        length = (load - LOAD_ENDS) / LOAD_SLOPE
        pattern = r"^(\S+\s+(VCC\s+Q|Q\s+VCC|VCC\s+Q_N|Q_N\s+VCC)\s+VEE\s+rppd)\s+l=\S+\s+w=\S+$"
        loads = [index for index, line in enumerate(out) if re.match(pattern, line)]
        if len(loads) != 2:
            raise StudyError(f"{CELL} has {len(loads)} loads between VCC and Q or Q_N, want 2")
        for index in loads:
            out[index] = re.sub(pattern, rf"\g<1> l={length:.3f}u w={LOAD_WIDTH:g}u", out[index])
    end = next(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    out[end:end] = added

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (f"{CELL}-u{units}" + (f"-l{load:g}" if load is not None else "") + ".spice")
    # runs side by side read this file, so it is replaced whole and never seen half written
    spare = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}")
    spare.write_text("\n".join(out) + "\n")
    os.replace(spare, path)
    return path


# runs

def key(bench, corner):
    """A digest of the composed deck and every file it includes, so that a finished run is only reused unchanged."""
    text = Path(bench).read_text()
    parts = [text, corner.label]
    for name in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE):
        parts.append(Path(name).read_text())
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def reusing(runner):
    """The runner, but a run folder whose key matches the deck gives its printed figures without a new run.

    The study takes about 25 minutes, and a run that breaks late would otherwise cost all of them again.
    """
    def run_once(bench, corner, **options):
        folder = spice.run_folder(bench, corner, build=options.get("build", spice.BUILD))
        stamp, printed = folder / "key", folder / "run.out"
        digest = key(bench, corner)
        if stamp.is_file() and printed.is_file() and stamp.read_text() == digest:
            spice.check_log(printed.read_text())
            return spice.parse(printed.read_text(), options.get("expect", ()))
        figures = runner(bench, corner, **options)
        stamp.write_text(digest)
        return figures
    return run_once


def deck(point, folder=COMPOSED / "speed"):
    bench = MUX_BENCH if point.mux else BENCH
    text = bench.read_text()
    values = dict(freq=f"{point.freq:g}", edge=f"{point.edge:g}", wire=f"{point.wire:g}", points=str(point.points))
    if point.mux:
        values["clock_wire"] = f"{point.clock_wire:g}"
    for name, value in values.items():
        text, count = re.subn(rf"(\.param\b[^\n]*\b{name}=)\S+", rf"\g<1>{value}", text, count=1)
        if count != 1:
            raise StudyError(f"{bench.name} sets no parameter {name}")
    netlists = [netlist(point.units, point.load, folder), spice.BUILD / "extracted" / "fc_bias_1.spice"]
    if point.mux:
        netlists.append(spice.BUILD / "extracted" / "fc_mux2_1.spice")
    for path in netlists:
        if not path.is_file():
            raise StudyError(f"extracted netlist missing: {path} (run make extract)")
    return with_netlists(bench, netlists, Path(folder) / point.tag, body=text.partition("\n")[2])


def run(point, runner=spice.run, folder=COMPOSED / "speed"):
    path = deck(point, folder)
    corner = CORNERS[point.corner]
    build = Path(folder) / point.tag
    figures = runner(path, corner, expect=("period_s", "from_s"), build=build, timeout=GUARD)
    wave = divider.read(spice.run_folder(path, corner, build=build) / "divider.txt")
    judged = divider.judge(wave.times, wave.outputs, figures["period_s"], figures["from_s"], judged=30)
    return dict(point=point, judged=judged, wave=wave, start=figures["from_s"], period=figures["period_s"])


class Search:
    """Bisections of the toggle rate at two levels that share the runs of equal frequency."""

    def __init__(self, base, runner=spice.run, folder=COMPOSED / "speed"):
        self.base, self.runner, self.folder, self.done = base, runner, folder, {}

    def judged(self, freq):
        if freq not in self.done:
            self.done[freq] = run(replace(self.base, freq=freq), self.runner, self.folder)["judged"]
        return self.done[freq]

    def fmax(self, level):
        high = HIGH_END.get(self.base.corner, SEARCH["high"])
        return divider.fmax(lambda freq: self.judged(freq).passes(level), SEARCH["low"], high, SEARCH["steps"])


def output_run(corner, runner=spice.run, folder=COMPOSED / "speed"):
    netlists = [netlist(folder=folder), spice.BUILD / "extracted" / "fc_bias_1.spice"]
    path = with_netlists(OUTPUT_BENCH, netlists, Path(folder) / f"output-{corner}")
    return runner(path, CORNERS[corner], expect=("dc_gain", "tau_ac_ps", "step_gain", "tau_step_ps"),
                  build=Path(folder) / f"output-{corner}", timeout=GUARD)


def _fmaxes(base, runner, folder):
    search = Search(base, runner, folder)
    return dict(full=search.fmax(divider.FULL_AT_SPEED), static=search.fmax(divider.LEAST_STATIC))


def _after(first, then, *args):
    # a point run twice at once would share its run folder
    first.result()
    return then(*args)


def study(runner=spice.run, folder=COMPOSED / "speed", workers=7):
    jobs = {}
    with ThreadPoolExecutor(workers) as pool:
        for corner in CORNERS:
            # the search's bisection runs the target point too, so it starts from there
            jobs[("target", corner)] = pool.submit(run, Point(corner, TARGET_GHZ), runner, folder)
            jobs[("fmax", corner)] = pool.submit(_after, jobs[("target", corner)], _fmaxes, Point(corner, TARGET_GHZ),
                                                 runner, folder)
            jobs[("slow", corner)] = pool.submit(run, Point(corner, SLOW_GHZ, edge=CML_EDGE), runner, folder)
            jobs[("output", corner)] = pool.submit(output_run, corner, runner, folder)
        jobs[("fine", "tt")] = pool.submit(run, Point("tt", SLOW_GHZ, edge=CML_EDGE, points=400), runner, folder)
        jobs[("fine", "ss")] = pool.submit(run, Point("ss", TARGET_GHZ, points=400), runner, folder)
        for units in UNITS:
            if units != 5:
                load = 5 * DRAWN_LOAD / units
                jobs[("sweep", units, load)] = pool.submit(_fmaxes, Point("ss", TARGET_GHZ, units=units, load=load),
                                                           runner, folder)
        for scale in LOAD_SCALES:
            load = scale * DRAWN_LOAD
            jobs[("sweep", 5, load)] = pool.submit(_fmaxes, Point("ss", TARGET_GHZ, load=load), runner, folder)
        for edge in EDGES:
            jobs[("edge", edge)] = pool.submit(run, Point("ss", 1.0, edge=edge), runner, folder)
        for freq in SINE_LOW_GHZ:
            jobs[("sine", freq)] = pool.submit(run, Point("ss", freq), runner, folder)
        for length in CLOCK_WIRES:
            jobs[("mux", length)] = pool.submit(run, Point("ss", TARGET_GHZ, mux=True, clock_wire=length), runner,
                                                folder)
        results = {key: job.result() for key, job in jobs.items()}
    return figures(results)


# figures

def _energy_fj(result, vdd):
    # both latches of the divider, over the judged window
    return 1e15 * vdd * divider.mean_current(result["wave"], result["start"]) * result["period"]


def figures(results):
    corners, checks = {}, []
    for corner, point in CORNERS.items():
        target, slow, output = results[("target", corner)], results[("slow", corner)], results[("output", corner)]
        fmax = results[("fmax", corner)]
        current_target = divider.mean_current(target["wave"], target["start"])
        current_slow = divider.mean_current(slow["wave"], slow["start"])
        corners[corner] = dict(
            fmax_full_ghz=fmax["full"], fmax_static_ghz=fmax["static"],
            target_half_v=target["judged"].least_half_v, target_divides=target["judged"].divides,
            ck_to_q_ps=1e12 * divider.clock_to_output(slow["wave"], slow["start"]),
            current_ma=1e3 * current_target, energy_fj=_energy_fj(target, point.vdd),
            tau_ac_ps=output["tau_ac_ps"], tau_step_ps=output["tau_step_ps"], dc_gain=output["dc_gain"])
        checks.append((f"supply current of the divider at {TARGET_GHZ:g} GHz against {SLOW_GHZ:g} GHz at {corner}, "
                       "|ratio - 1|", abs(current_target / current_slow - 1), ENERGY_TOLERANCE))
        checks.append((f"output time constant by AC pole against a small step at {corner}, |ratio - 1|",
                       abs(output["tau_ac_ps"] / output["tau_step_ps"] - 1), TAU_TOLERANCE))
    fine, coarse = results[("fine", "tt")], results[("slow", "tt")]
    difference = abs(divider.clock_to_output(fine["wave"], fine["start"])
                     - divider.clock_to_output(coarse["wave"], coarse["start"]))
    checks.append(("CK to Q at tt against a run at four times the points a cycle, s", difference, CKQ_TOLERANCE))
    fine, coarse = results[("fine", "ss")]["judged"], results[("target", "ss")]["judged"]
    checks.append((f"half peak-to-peak at ss and {TARGET_GHZ:g} GHz against a run at four times the points a cycle, V",
                   abs(fine.least_half_v - coarse.least_half_v), HALF_TOLERANCE))

    sweep = []
    for key, value in results.items():
        if key[0] == "sweep":
            sweep.append(dict(units=key[1], tail_ma=0.6 * key[1], load_ohm=key[2], fmax_full_ghz=value["full"],
                              fmax_static_ghz=value["static"]))
    sweep.append(dict(units=5, tail_ma=3.0, load_ohm=DRAWN_LOAD,
                      fmax_full_ghz=corners["ss"]["fmax_full_ghz"], fmax_static_ghz=corners["ss"]["fmax_static_ghz"]))
    sweep.sort(key=lambda row: (row["units"], row["load_ohm"]))

    clock = [dict(shape="edges", edge_ps=edge * 1e12, freq_ghz=1.0, divides=results[("edge", edge)]["judged"].divides)
             for edge in EDGES]
    clock += [dict(shape="sine", freq_ghz=freq, divides=results[("sine", freq)]["judged"].divides)
              for freq in SINE_LOW_GHZ]
    mux = [dict(clock_wire_um=length, half_v=results[("mux", length)]["judged"].least_half_v,
                divides=results[("mux", length)]["judged"].divides) for length in CLOCK_WIRES]
    return dict(command=COMMAND, target_ghz=TARGET_GHZ, corners=corners, sweep=sweep, clock=clock, mux=mux,
                checks=[dict(name=name, value=value, limit=limit, met=value <= limit) for name, value, limit in checks])


def main():
    found = study(reusing(spice.run))
    REPORT.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    for check in found["checks"]:
        print(("met  " if check["met"] else "FAIL ") + f"{check['name']}: {check['value']:.4g} (at most {check['limit']:g})")
    print(f"wrote {REPORT.relative_to(spice.ROOT)}")
    return 0 if all(check["met"] for check in found["checks"]) else 1


# page

def load(path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"speed study report missing: {path} (run {COMMAND})")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"speed study report garbled: {error}") from None
    for key in ("corners", "sweep", "clock", "mux", "checks"):
        if key not in found:
            raise StudyError(f"speed study report has no {key}")
    missing = [corner for corner in CORNERS if corner not in found["corners"]]
    if missing:
        raise StudyError(f"speed study report lacks the corners {', '.join(missing)}")
    return found


def _run(corner):
    point = CORNERS[corner]
    return f"{corner}, hbt/res_{point.hbt}, {point.temp:g} °C, {point.vdd:g} V"


def context(found):
    corners = found["corners"]
    rows = []
    for corner in CORNERS:
        figures, run = corners[corner], _run(corner)
        rows += [
            (f"toggle rate at {divider.FULL_AT_SPEED:g} V", f"{figures['fmax_full_ghz']:.2f} GHz", f"divider, {run}"),
            (f"toggle rate at {divider.LEAST_STATIC:g} V", f"{figures['fmax_static_ghz']:.2f} GHz", f"divider, {run}"),
            (f"least half peak-to-peak at {found['target_ghz']:g} GHz", f"{figures['target_half_v']:.3f} V",
             f"divider, {run}"),
            ("supply current of the two latches", f"{figures['current_ma']:.2f} mA", f"divider, {run}"),
            (f"energy per input cycle at {found['target_ghz']:g} GHz", f"{figures['energy_fj']:.0f} fJ",
             f"divider, {run}"),
            (f"CK to Q at {SLOW_GHZ:g} GHz, {CML_EDGE * 1e12:g} ps edges", f"{figures['ck_to_q_ps']:.1f} ps",
             f"divider, {run}"),
            ("output time constant, AC pole", f"{figures['tau_ac_ps']:.1f} ps", f"output, {run}"),
            ("output time constant, small step", f"{figures['tau_step_ps']:.1f} ps", f"output, {run}"),
        ]
    sweep = [(str(row["units"]), f"{row['tail_ma']:.1f} mA", f"{row['load_ohm']:.0f} Ω",
              f"{0.8 * row['tail_ma'] * row['load_ohm'] / 1e3:.3f} V", f"{row['fmax_full_ghz']:.2f} GHz",
              f"{row['fmax_static_ghz']:.2f} GHz") for row in found["sweep"]]
    clock = [(f"{row['edge_ps']:g} ps edges" if row["shape"] == "edges" else "sine", f"{row['freq_ghz']:g} GHz",
              "divides" if row["divides"] else "does not divide") for row in found["clock"]]
    mux = [(f"{row['clock_wire_um']:g} µm", f"{row['half_v']:.3f} V", "divides" if row["divides"] else "does not divide",
            "full" if row["divides"] and row["half_v"] >= divider.FULL_AT_SPEED else "short") for row in found["mux"]]
    checks = [(check["name"].replace("|", "\\|"), f"{check['value']:.3g}", f"≤ {check['limit']:g}",
               "pass" if check["met"] else "FAIL") for check in found["checks"]]
    taus = [value for figures in corners.values() for value in (figures["tau_ac_ps"], figures["tau_step_ps"])]
    return dict(speed=found, speed_rows=rows, speed_sweep=sweep, speed_clock=clock, speed_mux=mux,
                speed_checks=checks, speed_command=COMMAND,
                speed_met=corners["ss"]["fmax_full_ghz"] >= found["target_ghz"],
                speed_levels=dict(full=divider.FULL_AT_SPEED, static=divider.LEAST_STATIC),
                speed_search=SEARCH, speed_high_end=HIGH_END, speed_edges=[edge * 1e12 for edge in EDGES],
                speed_slow=SLOW_GHZ, speed_cml_edge=CML_EDGE * 1e12, speed_tau_range=(min(taus), max(taus)),
                speed_period_tolerance=divider.PERIOD_TOLERANCE,
                speed_mux_passes=all(row[3] == "full" for row in mux),
                speed_tolerances=dict(ckq=CKQ_TOLERANCE * 1e12, energy=ENERGY_TOLERANCE, tau=TAU_TOLERANCE,
                                      half=HALF_TOLERANCE * 1e3))


if __name__ == "__main__":
    sys.exit(main())
