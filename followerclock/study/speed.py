import hashlib
import json
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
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
# toggle rate: every point of a list, then halvings above the highest passing one; ff, at -40 C, still
# divides at 36 GHz
LIST = tuple(float(freq) for freq in range(4, 37, 2))
LISTS = dict(ff=tuple(float(freq) for freq in range(4, 53, 2)))
STEPS = 3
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

    The study takes about 30 minutes, and a run that breaks late would otherwise cost all of them again.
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


def frequencies(corner):
    return LISTS.get(corner, LIST)


class Search:
    """Toggle-rate searches at two levels that share the runs of equal frequency."""

    def __init__(self, base, runner=spice.run, folder=COMPOSED / "speed"):
        self.base, self.runner, self.folder, self.done = base, runner, folder, {}
        self.frequencies = frequencies(base.corner)

    def result(self, freq):
        if freq not in self.done:
            self.done[freq] = run(replace(self.base, freq=freq), self.runner, self.folder)
        return self.done[freq]

    def toggle(self, level):
        return divider.toggle_rate(lambda freq: self.result(freq)["judged"].passes(level), self.frequencies, STEPS)

    def figures(self):
        full, static = self.toggle(divider.FULL_AT_SPEED), self.toggle(divider.LEAST_STATIC)
        points = []
        for freq in self.frequencies:
            result = self.done[freq]
            sides = divider.sides(result["wave"], result["start"])
            points.append(dict(freq_ghz=freq, divides=result["judged"].divides, half_v=result["judged"].least_half_v,
                               swing_v=sides.swing_v, swing_n_v=sides.swing_n_v, common_v=sides.common_v))
        return dict(full=full.ghz, full_failing=list(full.failing_below), static=static.ghz,
                    static_failing=list(static.failing_below), points=points)


def output_run(corner, runner=spice.run, folder=COMPOSED / "speed"):
    netlists = [netlist(folder=folder), spice.BUILD / "extracted" / "fc_bias_1.spice"]
    path = with_netlists(OUTPUT_BENCH, netlists, Path(folder) / f"output-{corner}")
    return runner(path, CORNERS[corner], expect=("dc_gain", "tau_ac_ps", "step_gain", "tau_step_ps"),
                  build=Path(folder) / f"output-{corner}", timeout=GUARD)


def search_bases():
    """The base point of every toggle-rate search: one a corner, and the tail and R_L variants at ss."""
    bases = [Point(corner, TARGET_GHZ) for corner in CORNERS]
    bases += [Point("ss", TARGET_GHZ, units=units, load=5 * DRAWN_LOAD / units) for units in UNITS if units != 5]
    bases += [Point("ss", TARGET_GHZ, load=scale * DRAWN_LOAD) for scale in LOAD_SCALES]
    return bases


def fixed_points():
    """Every divider run of the study that is not a search point, by its key in the results."""
    points = {}
    for corner in CORNERS:
        points[("slow", corner)] = Point(corner, SLOW_GHZ, edge=CML_EDGE)
    points[("fine", "tt")] = Point("tt", SLOW_GHZ, edge=CML_EDGE, points=400)
    points[("fine", "ss")] = Point("ss", TARGET_GHZ, points=400)
    for edge in EDGES:
        points[("edge", edge)] = Point("ss", 1.0, edge=edge)
    for freq in SINE_LOW_GHZ:
        points[("sine", freq)] = Point("ss", freq)
    for length in CLOCK_WIRES:
        points[("mux", length)] = Point("ss", TARGET_GHZ, mux=True, clock_wire=length)
    return points


def parameters():
    """What sets the study's runs besides the points themselves, recorded in its report."""
    benches = {}
    for bench in (BENCH, MUX_BENCH, OUTPUT_BENCH):
        text = "\n".join(line for line in bench.read_text().splitlines() if line.strip() and not line.startswith("*"))
        benches[bench.name] = hashlib.sha256(text.encode()).hexdigest()
    lists = {corner: list(freqs) for corner, freqs in LISTS.items()}
    return dict(target_ghz=TARGET_GHZ, list_ghz=list(LIST), lists_ghz=lists, steps=STEPS,
                levels_v=[divider.FULL_AT_SPEED, divider.LEAST_STATIC], period_tolerance=divider.PERIOD_TOLERANCE,
                load_ohm=[LOAD_ENDS, LOAD_SLOPE], benches=benches)


def study(runner=spice.run, folder=COMPOSED / "speed", workers=7):
    searches = {base: Search(base, runner, folder) for base in search_bases()}
    jobs = {}
    with ThreadPoolExecutor(workers) as pool:
        # the list points of every search first, so that the bisections, which run one point at a time,
        # start together at the end
        for base, search in searches.items():
            for freq in search.frequencies:
                jobs[("list", base, freq)] = pool.submit(search.result, freq)
        for name, point in fixed_points().items():
            jobs[name] = pool.submit(run, point, runner, folder)
        for corner in CORNERS:
            jobs[("output", corner)] = pool.submit(output_run, corner, runner, folder)
        results = {name: job.result() for name, job in jobs.items()}
        toggles = {base: pool.submit(search.figures) for base, search in searches.items()}
        for base, job in toggles.items():
            results[("search", base)] = job.result()
    for corner in CORNERS:
        results[("target", corner)] = searches[Point(corner, TARGET_GHZ)].result(TARGET_GHZ)
    runs = [result["point"] for name, result in results.items() if name[0] in ("slow", "fine", "edge", "sine", "mux")]
    runs += [result["point"] for search in searches.values() for result in search.done.values()]
    return figures(results, runs)


# figures

def _energy_fj(result, vdd):
    # both latches of the divider, over the judged window
    return 1e15 * vdd * divider.mean_current(result["wave"], result["start"]) * result["period"]


def figures(results, runs):
    corners, checks = {}, []
    for corner, point in CORNERS.items():
        target, slow, output = results[("target", corner)], results[("slow", corner)], results[("output", corner)]
        fmax = results[("search", Point(corner, TARGET_GHZ))]
        current_target = divider.mean_current(target["wave"], target["start"])
        current_slow = divider.mean_current(slow["wave"], slow["start"])
        corners[corner] = dict(
            fmax_full_ghz=fmax["full"], fmax_static_ghz=fmax["static"],
            fmax_full_failing_ghz=fmax["full_failing"], fmax_static_failing_ghz=fmax["static_failing"],
            list=fmax["points"],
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
        if key[0] == "search" and key[1].corner == "ss":
            base = key[1]
            sweep.append(dict(units=base.units, tail_ma=0.6 * base.units,
                              load_ohm=DRAWN_LOAD if base.load is None else base.load, fmax_full_ghz=value["full"],
                              fmax_static_ghz=value["static"], fmax_full_failing_ghz=value["full_failing"],
                              fmax_static_failing_ghz=value["static_failing"]))
    sweep.sort(key=lambda row: (row["units"], row["load_ohm"]))

    clock = [dict(shape="edges", edge_ps=edge * 1e12, freq_ghz=1.0, divides=results[("edge", edge)]["judged"].divides)
             for edge in EDGES]
    clock += [dict(shape="sine", freq_ghz=freq, divides=results[("sine", freq)]["judged"].divides)
              for freq in SINE_LOW_GHZ]
    mux = [dict(clock_wire_um=length, half_v=results[("mux", length)]["judged"].least_half_v,
                divides=results[("mux", length)]["judged"].divides) for length in CLOCK_WIRES]
    recorded = sorted(set(runs), key=lambda point: point.tag)
    return dict(command=COMMAND, target_ghz=TARGET_GHZ, corners=corners, sweep=sweep, clock=clock, mux=mux,
                checks=[dict(name=name, value=value, limit=limit, met=value <= limit) for name, value, limit in checks],
                parameters=parameters(), runs=[asdict(point) for point in recorded])


def main():
    found = study(reusing(spice.run))
    REPORT.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    for check in found["checks"]:
        verdict = "met  " if check["met"] else "FAIL "
        print(verdict + f"{check['name']}: {check['value']:.4g} (at most {check['limit']:g})")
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
    for key in ("corners", "sweep", "clock", "mux", "checks", "parameters", "runs"):
        if key not in found:
            raise StudyError(f"speed study report has no {key}")
    missing = [corner for corner in CORNERS if corner not in found["corners"]]
    if missing:
        raise StudyError(f"speed study report lacks the corners {', '.join(missing)}")
    return found


def stale(found):
    """Where a report differs from what the study would run today: its parameters, or a run it lacks or that
    the study would not make."""
    lines = []
    now = json.loads(json.dumps(parameters()))
    for name in sorted(set(now) | set(found["parameters"])):
        if found["parameters"].get(name) != now.get(name):
            lines.append(f"parameter {name} differs")
    try:
        recorded = {Point(**run) for run in found["runs"]}
    except TypeError as error:
        return lines + [f"a run of the report is garbled: {error}"]
    wanted = set(fixed_points().values())
    bases = search_bases()
    for base in bases:
        wanted |= {replace(base, freq=freq) for freq in frequencies(base.corner)}
    lines += [f"run {point.tag} is missing" for point in sorted(wanted - recorded, key=lambda point: point.tag)]
    extra = sorted(recorded - wanted, key=lambda point: point.tag)
    lines += [f"run {point.tag} is not one of the study's" for point in extra
              if replace(point, freq=TARGET_GHZ) not in bases]
    return lines


def _run(corner):
    point = CORNERS[corner]
    return f"{corner}, hbt/res_{point.hbt}, {point.temp:g} °C, {point.vdd:g} V"


def _toggle(ghz, failing):
    if not failing:
        return f"{ghz:.2f} GHz"
    return f"{ghz:.2f} GHz, fails at {', '.join(f'{freq:g}' for freq in failing)} GHz"


def _level(point):
    if point is None:
        return "not run"
    return f"{point['half_v']:.3f} V" + ("" if point["divides"] else ", no division")


def context(found):
    corners = found["corners"]
    rows = []
    for corner in CORNERS:
        figures, run = corners[corner], _run(corner)
        rows += [
            (f"toggle rate at {divider.FULL_AT_SPEED:g} V",
             _toggle(figures["fmax_full_ghz"], figures["fmax_full_failing_ghz"]), f"divider, {run}"),
            (f"toggle rate at {divider.LEAST_STATIC:g} V",
             _toggle(figures["fmax_static_ghz"], figures["fmax_static_failing_ghz"]), f"divider, {run}"),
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
              f"{0.8 * row['tail_ma'] * row['load_ohm'] / 1e3:.3f} V",
              _toggle(row["fmax_full_ghz"], row["fmax_full_failing_ghz"]),
              _toggle(row["fmax_static_ghz"], row["fmax_static_failing_ghz"])) for row in found["sweep"]]
    frequencies = sorted({point["freq_ghz"] for figures in corners.values() for point in figures["list"]})
    by_corner = {corner: {point["freq_ghz"]: point for point in corners[corner]["list"]} for corner in CORNERS}
    levels = []
    for freq in frequencies:
        typical = by_corner["tt"].get(freq)
        sides = ("not run", "not run") if typical is None else (
            f"{typical['swing_v']:.3f} V", f"{typical['common_v']:.3f} V")
        levels.append((f"{freq:g} GHz", _level(typical), *sides, _level(by_corner["ss"].get(freq)),
                       _level(by_corner["ff"].get(freq))))
    # the lowest list point at tt that fails the static level under the figure
    failing = corners["tt"]["fmax_static_failing_ghz"]
    dip = by_corner["tt"][failing[0]] if failing else None
    loss = None
    if dip:
        lower = [freq for freq in by_corner["tt"] if freq < dip["freq_ghz"]]
        highest = max(freq for freq in by_corner["tt"] if freq <= corners["tt"]["fmax_static_ghz"])
        below = by_corner["tt"][max(lower)] if lower else dip
        loss = dict(dip=dip["swing_v"] - dip["half_v"], below=below["swing_v"] - below["half_v"],
                    below_ghz=below["freq_ghz"], high_ghz=highest,
                    high=by_corner["tt"][highest]["swing_v"] - by_corner["tt"][highest]["half_v"])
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
                speed_levels_list=levels, speed_dip=dip, speed_loss=loss,
                speed_list=dict(low=LIST[0], high=LIST[-1], spacing=LIST[1] - LIST[0], ff=LISTS["ff"][-1],
                                steps=STEPS),
                speed_edges=[edge * 1e12 for edge in EDGES],
                speed_slow=SLOW_GHZ, speed_cml_edge=CML_EDGE * 1e12, speed_tau_range=(min(taus), max(taus)),
                speed_period_tolerance=divider.PERIOD_TOLERANCE,
                speed_mux_passes=all(row[3] == "full" for row in mux),
                speed_tolerances=dict(ckq=CKQ_TOLERANCE * 1e12, energy=ENERGY_TOLERANCE, tau=TAU_TOLERANCE,
                                      half=HALF_TOLERANCE * 1e3))


if __name__ == "__main__":
    sys.exit(main())
