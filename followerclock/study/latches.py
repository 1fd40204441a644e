import math
from dataclasses import dataclass
from fractions import Fraction

from followerclock import latch, spice
from followerclock.cells import CELLS
from followerclock.study.design import BIAS_CORNERS, COMPOSED, TEMPS, Design, StudyError, with_netlists
from followerclock.study.page import milliamps, volts
from followerclock.study.rppd import resistor_value

# hand comparisons at tt, 27 °C and V_S
HAND_POINT = dict(corner="typ", temp=27.0)
SWING_TOLERANCE = 0.03
VCE_TOLERANCE = 0.01

# the delay run starts from its own operating point, which must be that of the supply ramp
START_TOLERANCE = 1e-4
# a run at a quarter of the delay bench's step must agree within this
DELAY_TOLERANCE = 0.2e-12

SUPPLY_FIGURES = ("output_ref", "vcc_min", "departed", "tail_vce")
DELAY_FIGURES = ("icc_ma", "start_q_mv", "start_vb_mv", "start_tail_mv", "rise_ps", "fall_ps")


@dataclass(frozen=True)
class Latch:
    name: str
    tag: str
    # share of the tail in the conducting load, and the net of that load as the bench prints it
    split: float
    collector: str
    # labelled V_BE figures of benches/vbe.sp whose sum is the drop from VCC to the data pair's emitters
    vbe: tuple
    # the study's figure for V_EE,min by formula
    formula: str
    device: str = "QD1A"
    load: str = "RL1"

    def bench(self, kind=None):
        return spice.ROOT / "benches" / (f"{self.name}_{kind}.sp" if kind else f"{self.name}.sp")

    @property
    def tails(self):
        return [device.name for device in latch.transistors(self.name) if device.nets[1] == "VB"]


def compose(cell, bench, folder=COMPOSED):
    netlists = [spice.BUILD / "extracted" / f"{name}.spice" for name in (cell.name, "fc_bias_1")]
    for name, netlist in zip((cell.name, "fc_bias_1"), netlists):
        if not netlist.is_file():
            raise StudyError(f"extracted netlist of {name} missing: {netlist} (run make extract)")
    return with_netlists(bench, netlists, folder)


def group(name):
    # parallel instances carry a letter after the device name (QD1A to QD1C, QTA to QTE)
    return name[:-1] if len(name) > 2 and name[-1] in "ABCDE" else name


def figures_of(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{run} printed no {', '.join(missing)}")
    bad = [name for name in names if not isinstance(found[name], (int, float)) or not math.isfinite(found[name])]
    if bad:
        raise StudyError(f"{run} printed a garbled {', '.join(bad)}")
    return {name: float(found[name]) for name in names}


# runs

def grid_runs(cell, runner=spice.run, design=Design(), corners=BIAS_CORNERS, temps=TEMPS):
    """Bench text of the latch at every bias grid point and at tt, 27 °C and V_S."""
    deck = compose(cell, cell.bench())
    points = [(corner, temp, supply) for corner in corners for temp in temps
              for supply in (design.supply_min, design.supply_max)]
    points.append((HAND_POINT["corner"], HAND_POINT["temp"], design.supply))
    runs = {}
    for corner, temp, supply in points:
        point = spice.Corner(hbt=corner, res=corner, temp=temp, vdd=round(supply, 4))
        _, runs[(corner, temp, point.vdd)] = runner(deck, point, expect=("icc_ma",), with_output=True)
    return runs


def supply_run(cell, corner, temp, runner=spice.run, design=Design()):
    point = spice.Corner(hbt=corner, res=corner, temp=temp, vdd=design.supply)
    found = runner(compose(cell, cell.bench("supply")), point, expect=SUPPLY_FIGURES)
    return dict(figures=found, corner=corner, temp=temp, supply=point.vdd)


def delay_run(cell, runner=spice.run, design=Design()):
    point = spice.Corner(hbt=HAND_POINT["corner"], res=HAND_POINT["corner"], temp=HAND_POINT["temp"],
                         vdd=design.supply)
    found = runner(compose(cell, cell.bench("delay")), point, expect=DELAY_FIGURES)
    return dict(figures=found, corner=point.hbt, temp=point.temp, supply=point.vdd)


def peer_runs(cells, worst, runner=spice.run, design=Design()):
    # the supply sweeps run where the formula takes V_BE,max
    return {cell.name: dict(supply=supply_run(cell, worst.corner, worst.temp, runner, design),
                            delay=delay_run(cell, runner, design))
            for cell in cells}


# stress

def _keep(entry, key, value, run, device, greater):
    held = entry[key]
    if held is None or (value > held[0] if greater else value < held[0]):
        entry[key] = (value, run, device)


def stress(cell, runs, design=Design()):
    groups = {}
    for (corner, temp, supply), text in runs.items():
        # the run at V_S serves the hand comparison and is no grid point
        if supply == round(design.supply, 4):
            continue
        sampled = latch.read(text)
        rows = latch.stresses(sampled, cell.name, temp)
        on = {id(row) for row in latch.conducting(rows, sampled, cell.name)}
        for row in rows:
            entry = groups.setdefault(group(row.device), dict(devices=set(), nx=row.nx, least=None, greatest=None,
                                                              vcb=None, vce_off=None, current=None))
            entry["devices"].add(row.device)
            run = f"{cell.tag}, hbt/res_{corner}, {temp:g} °C, {supply:g} V, {row.state}"
            if id(row) in on:
                _keep(entry, "least", row.vce, run, row.device, False)
                _keep(entry, "greatest", row.vce, run, row.device, True)
            else:
                _keep(entry, "vcb", row.vcb, run, row.device, True)
                _keep(entry, "vce_off", row.vce, run, row.device, True)
            _keep(entry, "current", row.current / row.nx, run, row.device, True)
    if not groups:
        raise StudyError(f"no {cell.tag} runs on the grid")
    return groups


def extreme(groups, key, choose=max):
    held = [entry[key] for entry in groups.values() if entry[key] is not None]
    if not held:
        raise StudyError(f"no device gives a {key} figure")
    return choose(held, key=lambda item: item[0])


def stress_checks(cell, groups, design=Design()):
    return [
        (f"greatest V_CE in {cell.name}", extreme(groups, "greatest")[0], design.bvceo, "<=", "V"),
        (f"least V_CE in {cell.name}", extreme(groups, "least", min)[0], design.vce_min, ">=", "V"),
        (f"greatest off-state V_CB in {cell.name}", extreme(groups, "vcb")[0], design.bvcbo, "<=", "V"),
        (f"collector current per Nx in {cell.name}", extreme(groups, "current")[0], design.current_limit,
         "<=", "A"),
    ]


# hand comparisons

def hand(cell, runs, table, terms, sheet, design=Design()):
    corner, temp = HAND_POINT["corner"], HAND_POINT["temp"]
    key = (corner, temp, round(design.supply, 4))
    if key not in runs:
        raise StudyError(f"no {cell.tag} run at tt, 27 °C and V_S for the hand comparisons")
    if (corner, temp) not in table or any(figure not in table[(corner, temp)] for _, figure in cell.vbe):
        raise StudyError(f"the V_BE table lacks {', '.join(figure for _, figure in cell.vbe)} at hbt_{corner}, "
                         f"{temp:g} °C")
    sampled = latch.read(runs[key])
    tail = latch.tail_current(sampled, cell.name, latch.TRANSPARENT_HIGH)
    load = next(device for device in CELLS[cell.name].DEVICES if device.name == cell.load)
    resistance = resistor_value(*load.size, terms, sheet)

    # the data device conducts with D high, so its collector is low there and high with D low
    high, low = latch.SWINGS["transparent"]
    nodes = (sampled[high]["node"], sampled[low]["node"])
    net = cell.collector.lower()
    if any(net not in values for values in nodes):
        raise StudyError(f"{cell.tag} printed no voltage of {cell.collector}")
    swing = nodes[1][net] - nodes[0][net]

    rows = {row.device: row for row in latch.stresses(sampled, cell.name, temp) if row.point == high}
    drops = [table[(corner, temp)][figure] for _, figure in cell.vbe]
    run = f"{cell.tag}, hbt/res_{corner}, {temp:g} °C, {design.supply:g} V"
    hand_swing = cell.split * tail * resistance
    return dict(run=run, tail=tail, resistance=resistance, swing=swing, hand_swing=hand_swing,
                swing_ratio=hand_swing / swing, vbes=drops, vbe=sum(drops), vce=rows[cell.device].vce,
                hand_vce=sum(drops) - swing)


def hand_checks(cell, compared):
    return [(f"hand swing of {cell.name} against {cell.tag}, |ratio − 1|", abs(compared["swing_ratio"] - 1),
             SWING_TOLERANCE, "<=", ""),
            (f"hand V_CE of {group(cell.device)} against {cell.tag}", abs(compared["hand_vce"] - compared["vce"]),
             VCE_TOLERANCE, "<=", "V")]


def output_swing(cell, runs, design=Design()):
    """Swing of Q_N in the transparent state at tt, 27 °C and V_S, as the cell's output gives it."""
    key = (HAND_POINT["corner"], HAND_POINT["temp"], round(design.supply, 4))
    if key not in runs:
        raise StudyError(f"no {cell.tag} run at tt, 27 °C and V_S for the swing")
    found = latch.swings(latch.read(runs[key]))
    return (found["transparent"]["Q_N"], f"{cell.tag}, hbt/res_{key[0]}, {key[1]:g} °C, {key[2]:g} V, transparent")


def study(cell, runs, table, design=Design(), terms=None):
    groups = stress(cell, runs, design)
    figures = dict(groups=groups, vce_on=extreme(groups, "greatest"), vce_off=extreme(groups, "vce_off"),
                   swing=output_swing(cell, runs, design))
    checks = stress_checks(cell, groups, design)
    if terms is not None:
        figures["hand"] = hand(cell, runs, table, terms["rppd"], terms["sheet"], design)
        checks += hand_checks(cell, figures["hand"])
    return figures, checks


# the two latches side by side

def supply_label(cell, found):
    return (f"{cell.tag}_supply, hbt/res_{found['corner']}, {found['temp']:g} °C, "
            f"swept down from {found['supply']:g} V, transparent, D high")


def delay_label(cell, found, state="transparent"):
    return f"{cell.tag}_delay, hbt/res_{found['corner']}, {found['temp']:g} °C, {found['supply']:g} V, {state}"


def peer_study(cells, runs, latch_figures, formulas, design=Design()):
    """V_EE,min, supply current, swing, V_CE extremes and delay of each latch, with the checks on them."""
    peers, checks = {}, []
    for cell in cells:
        if cell.name not in runs:
            raise StudyError(f"no supply sweep or delay run of {cell.name}")
        sweep = runs[cell.name]["supply"]
        delay = runs[cell.name]["delay"]
        swept = figures_of(sweep["figures"], SUPPLY_FIGURES, supply_label(cell, sweep))
        timed = figures_of(delay["figures"], DELAY_FIGURES, delay_label(cell, delay))
        if swept["departed"] != 1:
            raise StudyError(f"the output of {cell.name} stays within 1% to the end of {supply_label(cell, sweep)}")
        start = max(abs(timed[name]) for name in ("start_q_mv", "start_vb_mv", "start_tail_mv")) * 1e-3
        peers[cell.name] = dict(
            formula=formulas[cell.formula], sweep=swept["vcc_min"], tail_vce=swept["tail_vce"],
            sweep_run=supply_label(cell, sweep), sweep_point=(sweep["corner"], sweep["temp"]),
            current=timed["icc_ma"] * 1e-3,
            current_run=delay_label(cell, delay, "transparent, D low"),
            rise=timed["rise_ps"] * 1e-12, fall=timed["fall_ps"] * 1e-12, delay_run=delay_label(cell, delay),
            start=start, swing=latch_figures[cell.name]["swing"], vce_on=latch_figures[cell.name]["vce_on"],
            vce_off=latch_figures[cell.name]["vce_off"])
        checks.append((f"V_EE,min of {cell.name} from the supply sweep at −5%", swept["vcc_min"], design.supply_min,
                       "<=", "V"))
        checks.append((f"start of the delay run of {cell.name} against its supply ramp", start, START_TOLERANCE,
                       "<=", "mV"))
    return peers, checks


# page

def stress_rows(cell, groups, design=Design()):
    sizes = {}
    for device in CELLS[cell.name].DEVICES:
        if device.kind == "npn13G2":
            count, nx = sizes.get(group(device.name), (0, device.size))
            sizes[group(device.name)] = (count + 1, nx)
    rows = []
    for name, entry in sorted(groups.items()):
        count, nx = sizes[name]
        on = entry["least"] is not None
        passed = (not on or entry["least"][0] >= design.vce_min and entry["greatest"][0] <= design.bvceo) and (
            entry["vcb"] is None or entry["vcb"][0] <= design.bvcbo) and entry["current"][0] <= design.current_limit
        rows.append((name, f"{count} × {nx}",
                     volts(entry["least"][0]) if on else "off", entry["least"][1] if on else "",
                     volts(entry["greatest"][0]) if on else "off", entry["greatest"][1] if on else "",
                     volts(entry["vcb"][0]) if entry["vcb"] else "on", entry["vcb"][1] if entry["vcb"] else "",
                     milliamps(entry["current"][0]), "pass" if passed else "FAIL"))
    return rows


def _share(split):
    fraction = Fraction(split).limit_denominator(8)
    return "the tail" if fraction == 1 else f"{fraction} of the tail"


def hand_rows(cell, compared):
    corner, temp = HAND_POINT["corner"], HAND_POINT["temp"]
    count = len(cell.vbe)
    rows = [
        (f"tail current, {' and '.join(cell.tails)}", milliamps(compared["tail"]), compared["run"]),
        ("R_L from the rppd model card", f"{compared['resistance']:.1f} Ω", "arithmetic"),
        (f"hand swing, {_share(cell.split)} times R_L", volts(compared["hand_swing"], 4), "arithmetic"),
        (f"swing of {cell.collector}, transparent", volts(compared["swing"], 4), compared["run"]),
    ]
    rows += [(label, volts(value, 4), f"vbe, hbt_{corner}, {temp:g} °C, {figure}")
             for (label, figure), value in zip(cell.vbe, compared["vbes"])]
    rows += [
        (f"hand V_CE of {group(cell.device)}, {'V_BE' if count == 1 else f'{count} V_BE'} less the swing",
         volts(compared["hand_vce"], 4), "arithmetic"),
        (f"V_CE of {cell.device}, transparent with D high", volts(compared["vce"], 4), compared["run"]),
    ]
    return rows


def peer_rows(cells, peers, formula_run):
    def pick(held):
        value, run, device = held
        return f"{volts(value)} ({device})", run

    rows = []
    table = [
        ("V_EE,min, formula", lambda peer: (volts(peer["formula"]), formula_run)),
        ("V_EE,min, supply sweep", lambda peer: (volts(peer["sweep"]), peer["sweep_run"])),
        ("tail V_CE at that supply", lambda peer: (volts(peer["tail_vce"]), peer["sweep_run"])),
        ("supply current", lambda peer: (milliamps(peer["current"]), peer["current_run"])),
        ("swing of Q_N", lambda peer: (volts(peer["swing"][0]), peer["swing"][1])),
        ("greatest conducting V_CE", lambda peer: pick(peer["vce_on"])),
        ("greatest off-state V_CE", lambda peer: pick(peer["vce_off"])),
        ("D-to-Q delay, Q rising", lambda peer: (f"{peer['rise'] * 1e12:.2f} ps", peer["delay_run"])),
        ("D-to-Q delay, Q falling", lambda peer: (f"{peer['fall'] * 1e12:.2f} ps", peer["delay_run"])),
    ]
    for label, entry in table:
        row = [label]
        for cell in cells:
            row += list(entry(peers[cell.name]))
        rows.append(tuple(row))
    return rows


def context(results, cells):
    peers = results.get("peers")
    if not peers:
        return dict(peer_rows=[], peers=None)
    return dict(peer_rows=peer_rows(cells, peers, f"arithmetic, V_BE,max of {results['high']['600u'].run}"),
                peers={cell.tag: peers[cell.name] for cell in cells},
                start_tolerance=START_TOLERANCE, delay_tolerance=DELAY_TOLERANCE,
                sweep_point=next(iter(peers.values()))["sweep_point"])
