import math
import re
from dataclasses import dataclass
from pathlib import Path

from followerclock import spice
from followerclock.study.design import (BIAS_CORNERS, COMPOSED, TEMPS, Design, StudyError, thermal_voltage,
                                        with_netlists)
from followerclock.study.mismatch import sample_spread, sampled
from followerclock.study.page import milli, milliamps, millivolts, percent, volts
from followerclock.study.rppd import rppd_factor

BIAS_BENCH = spice.ROOT / "benches" / "fc_bias_1.sp"
LOAD_BENCH = spice.ROOT / "benches" / "fc_bias_1_load.sp"
BENCHES = dict(bias=BIAS_BENCH, load=LOAD_BENCH)
EXTRACTED = spice.BUILD / "extracted" / "fc_bias_1.spice"
SCHEMATIC = spice.ROOT / "cells" / "fc_bias_1" / "fc_bias_1.spice"

DEVICES = ("qm", "dc", "qp1", "qp2", "qh", "dl2", "dl1")
BIAS_FIGURES = ("vb", "vre", "iunit_ma", "icc_ma", "unit_vce", "vce_max", "vce_min", "ic_nx_max_ma") + tuple(
    f"vce_{device}" for device in DEVICES) + tuple(f"j_{device}" for device in DEVICES)
LOAD_FIGURES = ("vre_n1", "vre_n24", "load_shift_pct", "ib_ua", "ipd_ma")
LOAD_POINT = dict(corner="typ", temp=27.0)
LOAD_TOLERANCE = 0.1


@dataclass(frozen=True)
class BiasPick:
    value: float
    corner: str
    temp: float
    supply: float
    figure: str

    @property
    def run(self):
        return f"bias, hbt/res_{self.corner}, {self.temp:g} °C, {self.supply:g} V"


# decks

def compose_bias(bench, netlist=EXTRACTED, prints=(), folder=COMPOSED):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"extracted netlist of fc_bias_1 missing: {netlist} (run make extract)")
    body = Path(bench).read_text().partition("\n")[2]
    if prints:
        lines = "".join(f'echo "{name} = $&{name}"\n' for name in prints)
        if "\n.endc" not in body:
            raise StudyError(f"no .endc in {bench}")
        body = body.replace("\n.endc", "\n" + lines.rstrip("\n") + "\n.endc", 1)
    return with_netlists(bench, [netlist], folder, body)


def unprinted(bench=BIAS_BENCH):
    text = Path(bench).read_text()
    names = []
    for device in DEVICES:
        name = f"j_{device}"
        if re.search(rf"^let\s+{name}\s*=", text, re.MULTILINE) and not re.search(
                rf'^echo\s+"{name}\s*=', text, re.MULTILINE):
            names.append(name)
    return tuple(names)


def device_sizes(schematic=SCHEMATIC):
    # parallel instances carry a letter after the device name (QMA to QMH)
    schematic = Path(schematic)
    if not schematic.is_file():
        raise StudyError(f"schematic of fc_bias_1 missing: {schematic}")
    sizes = {}
    for line in schematic.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*x(\w+)\s.*\bnpn13g2\b.*\bnx\s*=\s*(\d+)", line, re.IGNORECASE)
        if not match:
            continue
        name, nx = match.group(1).lower(), int(match.group(2))
        group = name if name in DEVICES else name[:-1]
        if group not in DEVICES or (group != name and not name[-1].isalpha()):
            raise StudyError(f"npn13G2 X{name.upper()} in {schematic} belongs to no device of the study")
        count, size = sizes.get(group, (0, nx))
        if size != nx:
            raise StudyError(f"parallel instances of {group.upper()} in {schematic} differ in Nx")
        sizes[group] = (count + 1, nx)
    missing = [device.upper() for device in DEVICES if device not in sizes]
    if missing:
        raise StudyError(f"{', '.join(missing)} not found in {schematic}")
    return sizes


# runs

def bias_sweep(runner=spice.run, design=Design(), netlist=EXTRACTED, corners=BIAS_CORNERS, temps=TEMPS):
    deck = compose_bias(BIAS_BENCH, netlist, prints=unprinted())
    runs = {}
    for corner in corners:
        for temp in temps:
            for supply in (design.supply_min, design.supply_max):
                point = spice.Corner(hbt=corner, res=corner, temp=temp, vdd=round(supply, 4))
                runs[(corner, temp, point.vdd)] = runner(deck, point, expect=BIAS_FIGURES)
    return runs


def load_run(runner=spice.run, design=Design(), netlist=EXTRACTED):
    deck = compose_bias(LOAD_BENCH, netlist)
    point = spice.Corner(hbt=LOAD_POINT["corner"], res=LOAD_POINT["corner"], temp=LOAD_POINT["temp"],
                         vdd=design.supply)
    return runner(deck, point, expect=LOAD_FIGURES)


def bias_points(runs, name):
    points = []
    for (corner, temp, supply), figures in runs.items():
        if name not in figures:
            raise StudyError(f"{name} missing at hbt/res_{corner}, {temp:g} °C, {supply:g} V")
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} garbled at hbt/res_{corner}, {temp:g} °C, {supply:g} V: {value!r}")
        points.append(BiasPick(float(value), corner, temp, supply, name))
    if not points:
        raise StudyError("no fc_bias_1 runs")
    return points


def bias_share(runs, nominal):
    points = bias_points(runs, "vre")
    lowest = min(points, key=lambda point: point.value)
    highest = max(points, key=lambda point: point.value)
    return dict(low=max(0.0, (nominal - lowest.value) / nominal), high=max(0.0, (highest.value - nominal) / nominal),
                lowest=lowest, highest=highest)


def device_stress(runs):
    rows = []
    for device in DEVICES:
        voltages = bias_points(runs, f"vce_{device}")
        currents = bias_points(runs, f"j_{device}")
        rows.append(dict(device=device,
                         least=min(voltages, key=lambda point: point.value),
                         greatest=max(voltages, key=lambda point: point.value),
                         current=max(currents, key=lambda point: point.value)))
    return rows


# helper and pull-down

def helper_shift(sources, base_current, pulldown_current, temp):
    # against one source on the line, the lightest load a section can have
    return thermal_voltage(temp) * math.log((pulldown_current + sources * base_current)
                                            / (pulldown_current + base_current))


def pulldown_current(design, vb, corner, temp, sheets=None):
    resistor = design.pulldown_resistor * rppd_factor(temp) / rppd_factor(27.0)
    if sheets is not None:
        resistor *= sheets[f"res_{corner}"] / sheets["res_typ"]
    return vb / resistor


def helper_worst(design, runs, table, sheets=None):
    worst = None
    for point in bias_points(runs, "vb"):
        figures = table.get((point.corner, point.temp))
        if figures is None:
            raise StudyError(f"no V_BE run at hbt_{point.corner}, {point.temp:g} °C")
        beta = min(figures["beta_vce03_600u"], figures["beta_vce14_600u"])
        base = runs[(point.corner, point.temp, point.supply)]["iunit_ma"] * 1e-3 / beta
        pulldown = pulldown_current(design, point.value, point.corner, point.temp, sheets)
        shift = helper_shift(design.sources_per_line, base, pulldown, point.temp)
        if worst is None or shift > worst["shift"]:
            worst = dict(shift=shift, base=base, pulldown=pulldown, beta=beta,
                         point=BiasPick(shift, point.corner, point.temp, point.supply, "vb, iunit_ma"))
    return worst


def load_check(figures, design=Design()):
    for name in LOAD_FIGURES:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} missing or garbled in the bias_load run: {value!r}")
    if figures["ipd_ma"] <= 0 or figures["ib_ua"] <= 0 or figures["load_shift_pct"] <= 0:
        raise StudyError("bias_load run gives no load shift")
    shift = helper_shift(design.sources_per_line, figures["ib_ua"] * 1e-6, figures["ipd_ma"] * 1e-3,
                         LOAD_POINT["temp"])
    hand = shift / figures["vre_n1"]
    run = f"bias_load, hbt/res_{LOAD_POINT['corner']}, {LOAD_POINT['temp']:g} °C, {design.supply:g} V"
    return dict(figures=figures, hand=hand, shift=shift, ratio=hand / (figures["load_shift_pct"] / 100), run=run)


# sampled runs

def mismatch_runs(runner, runs, design=Design()):
    deck = compose_bias(BIAS_BENCH, prints=unprinted())
    return dict(ends=corner_ends(runner, deck, bias_share(runs, design.emitter_drop)))


def corner_ends(runner, deck, bias, **options):
    # the sampled sets at the grid points where V_RE is least and greatest
    ends = {}
    for name, pick in (("low", bias["lowest"]), ("high", bias["highest"])):
        point = dict(hbt=f"{pick.corner}_mismatch", res=f"{pick.corner}_mismatch", temp=pick.temp)
        ends[name] = dict(pick=pick, samples=sampled(runner, deck, BIAS_FIGURES, point, pick.supply, unsolved=True,
                                                     **options))
    return ends


# checks

def study(design, runs, table, sheets=None):
    figures = dict(bias=bias_share(runs, design.emitter_drop),
                   helper=helper_worst(design, runs, table, sheets),
                   stress=device_stress(runs))
    currents = [BiasPick(pulldown_current(design, point.value, point.corner, point.temp, sheets), point.corner,
                         point.temp, point.supply, "vb") for point in bias_points(runs, "vb")]
    figures["pulldown"] = (min(currents, key=lambda point: point.value),
                           max(currents, key=lambda point: point.value))
    stress = figures["stress"]
    checks = [
        ("greatest V_CE in fc_bias_1", max(row["greatest"].value for row in stress), design.bvceo, "<=", "V"),
        ("least V_CE in fc_bias_1", min(row["least"].value for row in stress), design.vce_min, ">=", "V"),
        ("collector current per Nx in fc_bias_1", max(row["current"].value for row in stress),
         design.current_limit, "<=", "A"),
    ]
    return figures, checks


def load_study(figures, design=Design()):
    load = load_check(figures, design)
    return load, [("hand helper shift against bias_load, |ratio − 1|", abs(load["ratio"] - 1), LOAD_TOLERANCE,
                   "<=", "")]


def sampled_study(sampled_runs, ratio, spread, window):
    # ratio is the sampled R_L/R_E spread at 2 µm, the width of the latch resistors, and the spread at
    # 27 °C is the specification's row, so it is signoff that judges it
    figures = dict(bias=sampled_runs["bias"], ends={})
    ratio_share = ratio["sigma"] / ratio["mean"]
    checks = []
    for end, entry in sampled_runs.get("ends", {}).items():
        solved = [samples for samples in entry["samples"] if samples is not None]
        spread_end = sample_spread(solved, "vre")
        share = math.hypot(spread_end["sigma"] / spread_end["mean"], ratio_share)
        swing = spread[1] * (1 + 3 * share) if end == "high" else spread[0] * (1 - 3 * share)
        figures["ends"][end] = dict(spread_end, pick=entry["pick"], share=share, swing=swing,
                                    unsolved=len(entry["samples"]) - len(solved), total=len(entry["samples"]))
        if end == "high":
            checks.append(("greatest ΔV plus 3σ at the V_RE corner end", swing, window[1], "<=", "V"))
        else:
            checks.append(("least ΔV less 3σ at the V_RE corner end", swing, window[0], ">=", "V"))
    if figures["ends"]:
        checks.append(("unsolved samples at the V_RE corner ends",
                       sum(entry["unsolved"] for entry in figures["ends"].values()), 0, "<=", "count"))
    return figures, checks


# page

def context(results):
    design = results["design"]
    runs = results["runs"]
    sheets = results.get("sheets")

    bias_rows = []
    for (corner, temp, supply), figures in runs.items():
        bias_rows.append((f"hbt/res_{corner}", f"{temp:g}", f"{supply:g}", f"{figures['vb']:.4f}",
                          f"{figures['vre']:.4f}", f"{figures['iunit_ma']:.4f}", f"{figures['icc_ma']:.3f}",
                          milli(pulldown_current(design, figures["vb"], corner, temp, sheets), ".3f")))
    units = bias_points(runs, "iunit_ma")

    stress_rows = []
    for row in results["stress"]:
        passed = (row["least"].value >= design.vce_min and row["greatest"].value <= design.bvceo
                  and row["current"].value <= design.current_limit)
        count, nx = results.get("sizes", {}).get(row["device"], ("", ""))
        stress_rows.append((row["device"].upper(), f"{count} × {nx}" if count else "",
                            volts(row["least"].value), row["least"].run,
                            volts(row["greatest"].value), row["greatest"].run,
                            milliamps(row["current"].value), row["current"].run,
                            "pass" if passed else "FAIL"))

    sampled_figures = results.get("sampled")
    sampled_bias_run = None
    end_rows = []
    if sampled_figures:
        sampled_bias_run = sampled_figures["bias"]["run"]
        ends = sampled_figures.get("ends", {})
        if ends:
            for end in ("low", "high"):
                entry = ends[end]
                point = entry["pick"]
                run = (f"bias, hbt/res_{point.corner}_mismatch, {point.temp:g} °C, {point.supply:g} V, seeds 1 to "
                       f"{entry['total']}")
                end_rows.append(("least" if end == "low" else "greatest", volts(point.value, 4),
                                 volts(entry["mean"], 4), millivolts(entry["sigma"]),
                                 f"{entry['count']} of {entry['total']}", percent(entry["share"]),
                                 volts(entry["swing"]), run))

    return dict(
        pulldown=results["pulldown"],
        bias_rows=bias_rows,
        bias=results["bias"],
        helper=results["helper"],
        load=results.get("load"),
        load_limits=(1 - LOAD_TOLERANCE, 1 + LOAD_TOLERANCE),
        unit_current=(min(units, key=lambda point: point.value), max(units, key=lambda point: point.value)),
        run_count=len(runs),
        unprinted=list(results.get("unprinted", ())),
        stress_rows=stress_rows,
        sampled_bias_run=sampled_bias_run,
        end_rows=end_rows,
    )
