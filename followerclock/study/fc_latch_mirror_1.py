import math

from followerclock import latch, spice
from followerclock.cells import CELLS
from followerclock.study.design import BIAS_CORNERS, COMPOSED, TEMPS, Design, StudyError, with_netlists
from followerclock.study.mismatch import SPREAD_TOLERANCE, compare_spread
from followerclock.study.npn import hand_vbe_sigma
from followerclock.study.page import milliamps, volts
from followerclock.study.rppd import resistor_value

# the bench over the bias grid, and hand comparisons at tt, 27 °C and V_S
LATCH = "fc_latch_mirror_1"
LATCH_BENCH = spice.ROOT / "benches" / "fc_latch_mirror_1.sp"
LATCH_OFFSET_BENCH = spice.ROOT / "benches" / "fc_latch_mirror_1_offset.sp"
BENCHES = dict(latch=LATCH_BENCH, latch_offset=LATCH_OFFSET_BENCH)
LATCH_POINT = dict(corner="typ", temp=27.0)
# T1 takes three of the four equal emitter branches of the tail
LATCH_SPLIT = 0.75
# data-pair instances a side, and the current of each
LATCH_PAIR = dict(instances=3, current=0.3e-3)
SWING_TOLERANCE = 0.03
VCE_TOLERANCE = 0.01


# runs

def compose_latch(bench, names=(LATCH, "fc_bias_1"), folder=COMPOSED):
    netlists = [spice.BUILD / "extracted" / f"{name}.spice" for name in names]
    for name, netlist in zip(names, netlists):
        if not netlist.is_file():
            raise StudyError(f"extracted netlist of {name} missing: {netlist} (run make extract)")
    return with_netlists(bench, netlists, folder)


def latch_runs(runner=spice.run, design=Design(), corners=BIAS_CORNERS, temps=TEMPS):
    """Bench text of the latch at every bias grid point and at tt, 27 °C and V_S."""
    deck = compose_latch(LATCH_BENCH)
    points = [(corner, temp, supply) for corner in corners for temp in temps
              for supply in (design.supply_min, design.supply_max)]
    points.append((LATCH_POINT["corner"], LATCH_POINT["temp"], design.supply))
    runs = {}
    for corner, temp, supply in points:
        point = spice.Corner(hbt=corner, res=corner, temp=temp, vdd=round(supply, 4))
        _, runs[(corner, temp, point.vdd)] = runner(deck, point, expect=("icc_ma",),
                                                    with_output=True)
    return runs


# stress

def latch_group(name):
    # parallel instances carry a letter after the device name (QD1A to QD1C, QTA and QTB)
    return name[:-1] if len(name) > 2 and name[-1] in "ABC" else name


def latch_stress(runs, design=Design()):
    groups = {}
    for (corner, temp, supply), text in runs.items():
        # the run at V_S serves the hand comparison and is no grid point
        if supply == round(design.supply, 4):
            continue
        sampled = latch.read(text)
        rows = latch.stresses(sampled, LATCH, temp)
        on = latch.conducting(rows, sampled, LATCH)
        for row in rows:
            entry = groups.setdefault(latch_group(row.device), dict(devices=set(), nx=row.nx, least=None,
                                                                     greatest=None, vcb=None, current=None))
            entry["devices"].add(row.device)
            run = f"latch_mirror, hbt/res_{corner}, {temp:g} °C, {supply:g} V, {latch.STATES[row.point]}"
            if row in on:
                if entry["least"] is None or row.vce < entry["least"][0]:
                    entry["least"] = (row.vce, run)
                if entry["greatest"] is None or row.vce > entry["greatest"][0]:
                    entry["greatest"] = (row.vce, run)
            elif entry["vcb"] is None or row.vcb > entry["vcb"][0]:
                entry["vcb"] = (row.vcb, run)
            if entry["current"] is None or row.current / row.nx > entry["current"][0]:
                entry["current"] = (row.current / row.nx, run)
    if not groups:
        raise StudyError("no latch runs on the grid")
    return groups


# hand comparisons

def latch_hand(runs, table, terms, sheet, design=Design()):
    key = (LATCH_POINT["corner"], LATCH_POINT["temp"], round(design.supply, 4))
    if key not in runs:
        raise StudyError("no latch run at tt, 27 °C and V_S for the hand comparisons")
    sampled = latch.read(runs[key])
    found = latch.swings(sampled)
    tail = latch.tail_current(sampled, LATCH, latch.TRANSPARENT_HIGH)
    load = next(device for device in CELLS[LATCH].DEVICES if device.name == "RL1")
    resistance = resistor_value(*load.size, terms, sheet)
    swing = found["transparent"]["Q_N"]
    hand_swing = LATCH_SPLIT * tail * resistance
    rows = {row.device: row for row in latch.stresses(sampled, LATCH, LATCH_POINT["temp"])
            if row.point == latch.TRANSPARENT_HIGH}
    vbe = table[(LATCH_POINT["corner"], LATCH_POINT["temp"])]["vbe_vce03_300u"]
    run = f"latch_mirror, hbt/res_{LATCH_POINT['corner']}, {LATCH_POINT['temp']:g} °C, {design.supply:g} V"
    return dict(run=run, tail=tail, resistance=resistance, swing=swing, hand_swing=hand_swing,
                swing_ratio=hand_swing / swing, vbe=vbe, vce=rows["QD1A"].vce, hand_vce=vbe - swing)


def pair_offset_sigma(hand, card, area_sigma, instances=LATCH_PAIR["instances"]):
    # two sides, each the mean of its instances' area factors
    return math.sqrt(2 / instances) * hand_vbe_sigma(hand, card, area_sigma)


# checks

def study(runs, table, design=Design(), terms=None):
    groups = latch_stress(runs, design=design)
    figures = dict(groups=groups)
    conducting = [entry for entry in groups.values() if entry["least"] is not None]
    checks = [
        ("greatest V_CE in fc_latch_mirror_1", max(entry["greatest"][0] for entry in conducting),
         design.bvceo, "<=", "V"),
        ("least V_CE in fc_latch_mirror_1", min(entry["least"][0] for entry in conducting),
         design.vce_min, ">=", "V"),
        ("greatest off-state V_CB in fc_latch_mirror_1",
         max(entry["vcb"][0] for entry in groups.values() if entry["vcb"] is not None), design.bvcbo, "<=", "V"),
        ("collector current per Nx in fc_latch_mirror_1",
         max(entry["current"][0] for entry in groups.values()), design.current_limit, "<=", "A"),
    ]
    if terms is not None:
        compared = latch_hand(runs, table, terms["rppd"], terms["sheet"], design)
        figures["hand"] = compared
        checks.append(("hand swing of fc_latch_mirror_1 against latch_mirror, |ratio − 1|",
                       abs(compared["swing_ratio"] - 1), SWING_TOLERANCE, "<=", ""))
        checks.append(("hand V_CE of QD1 against latch_mirror", abs(compared["hand_vce"] - compared["vce"]),
                       VCE_TOLERANCE, "<=", "V"))
        if "offset" in terms:
            spread = terms["offset"]
            expected = pair_offset_sigma(terms["hand"], terms["card"], terms["area_sigma"])
            figures["offset"] = dict(spread, hand=expected)
            checks.append(("hand offset spread of fc_latch_mirror_1 against sampled, |ratio − 1|",
                           abs(compare_spread(expected * 1e3, spread["sigma"])), SPREAD_TOLERANCE, "<=", ""))
    return figures, checks


# page

def context(results):
    design = results["design"]
    rows, hand_rows, offset_rows, offset = [], [], [], None
    if "latch" in results:
        sizes = {}
        for device in CELLS[LATCH].DEVICES:
            if device.kind == "npn13G2":
                count, nx = sizes.get(latch_group(device.name), (0, device.size))
                sizes[latch_group(device.name)] = (count + 1, nx)
        for name, entry in sorted(results["latch"]["groups"].items()):
            count, nx = sizes[name]
            on = entry["least"] is not None
            passed = (not on or entry["least"][0] >= design.vce_min and entry["greatest"][0] <= design.bvceo) and (
                entry["vcb"] is None or entry["vcb"][0] <= design.bvcbo) and entry["current"][0] <= design.current_limit
            rows.append((name, f"{count} × {nx}",
                         volts(entry["least"][0]) if on else "off", entry["least"][1] if on else "",
                         volts(entry["greatest"][0]) if on else "off", entry["greatest"][1] if on else "",
                         volts(entry["vcb"][0]) if entry["vcb"] else "on", entry["vcb"][1] if entry["vcb"] else "",
                         milliamps(entry["current"][0]), "pass" if passed else "FAIL"))
        compared = results["latch"].get("hand")
        if compared:
            hand_rows = [
                ("tail current, QTA and QTB", milliamps(compared["tail"]), compared["run"]),
                ("R_L from the rppd model card", f"{compared['resistance']:.1f} Ω", "arithmetic"),
                ("hand swing, 3/4 of the tail times R_L", volts(compared["hand_swing"], 4), "arithmetic"),
                ("swing of Q_N, transparent", volts(compared["swing"], 4), compared["run"]),
                ("V_BE at 0.3 mA, V_CE = 0.3 V", volts(compared["vbe"], 4),
                 f"vbe, hbt_{LATCH_POINT['corner']}, {LATCH_POINT['temp']:g} °C, vbe_vce03_300u"),
                ("hand V_CE of QD1, V_BE less the swing", volts(compared["hand_vce"], 4), "arithmetic"),
                ("V_CE of QD1A, transparent with D high", volts(compared["vce"], 4), compared["run"]),
            ]
        offset = results["latch"].get("offset")
    if offset:
        run = offset["run"]
        offset_rows = [("hand σ", f"{offset['hand'] * 1e3:.2f} mV", "arithmetic"),
                       ("sampled σ", f"{offset['sigma']:.2f} mV", run),
                       ("sampled mean − 3σ", f"{offset['low']:.1f} mV", run),
                       ("sampled mean + 3σ", f"{offset['high']:.1f} mV", run)]
    return dict(
        latch_rows=rows,
        latch_hand_rows=hand_rows,
        latch_offset=offset,
        latch_offset_rows=offset_rows,
        latch_pair=LATCH_PAIR,
        latch_tolerances=dict(swing=SWING_TOLERANCE, vce=VCE_TOLERANCE, spread=SPREAD_TOLERANCE),
    )
