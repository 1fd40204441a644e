import ast
import math
import operator
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from followerclock import latch, spice
from followerclock.cells import CELLS

BENCH = spice.ROOT / "benches" / "vbe.sp"
BIAS_BENCH = spice.ROOT / "benches" / "fc_bias_1.sp"
LOAD_BENCH = spice.ROOT / "benches" / "fc_bias_1_load.sp"
MISMATCH_BENCH = spice.ROOT / "benches" / "mismatch.sp"
EXTRACTED = spice.BUILD / "extracted" / "fc_bias_1.spice"
SCHEMATIC = spice.ROOT / "cells" / "fc_bias_1" / "fc_bias_1.spice"
COMPOSED = spice.BUILD / "study"
DOC = spice.ROOT / "doc" / "supply.rst"
TEMPLATE = spice.ROOT / "doc" / "templates" / "supply.rst"
COMMAND = "python3 -m followerclock.study"

TEMPS = (-40.0, 27.0, 125.0)
HBT_CORNERS = ("typ", "bcs", "wcs")
DENSITIES = {"300u": 0.3e-3, "600u": 0.6e-3}
MODES = ("diode", "vce03", "vce14")
FIGURES = tuple(f"vbe_{mode}_{tag}" for mode in MODES for tag in DENSITIES) + tuple(
    f"beta_{mode}_{tag}" for mode in ("vce03", "vce14") for tag in DENSITIES)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# fc_bias_1 runs, hbt and res at the same corner
BIAS_CORNERS = ("typ", "wcs", "bcs")
DEVICES = ("qm", "dc", "qp1", "qp2", "qh", "dl2", "dl1")

BIAS_FIGURES = ("vb", "vre", "iunit_ma", "icc_ma", "unit_vce", "vce_max", "vce_min", "ic_nx_max_ma") + tuple(
    f"vce_{device}" for device in DEVICES) + tuple(f"j_{device}" for device in DEVICES)
LOAD_FIGURES = ("vre_n1", "vre_n24", "load_shift_pct", "ib_ua", "ipd_ma")
LOAD_POINT = dict(corner="typ", temp=27.0)
LOAD_TOLERANCE = 0.1

# sampled runs, seeds 1 to SAMPLES on the kit's mismatch sections
SAMPLES = 200
WORKERS = 2
SAMPLED_POINT = dict(hbt="typ_mismatch", res="typ_mismatch", temp=27.0)
MISMATCH_FIGURES = ("vbe_600u", "ratio_w1", "ratio_w2")
# (w, l) in um of R_L and R_E in benches/mismatch.sp
RATIO_PAIRS = {"ratio_w1": ((1.0, 2.63), (1.0, 2.3)), "ratio_w2": ((2.0, 5.52), (2.0, 4.88))}
SPREAD_TOLERANCE = 0.25
# a solved sample takes about a second; the unsolved ones hang in ngspice's transient op
ENDS_TIMEOUT = 30

# rppd temperature law from the process specification (TC1NRPPD, TC2NRPPD, T0 = 300 K)
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_T0 = 300.0 - KELVIN

# hand calculation
HAND_POINT = dict(current=0.6e-3, nx=1, corner="typ", temp=27.0, figure="vbe_diode_600u")

# mirror latch: the bench over the bias grid, and hand comparisons at tt, 27 °C and V_S
LATCH = "fc_latch_mirror_1"
LATCH_BENCH = spice.ROOT / "benches" / "fc_latch_mirror_1.sp"
LATCH_OFFSET_BENCH = spice.ROOT / "benches" / "fc_latch_mirror_1_offset.sp"
LATCH_POINT = dict(corner="typ", temp=27.0)
# T1 takes three of the four equal emitter branches of the tail
LATCH_SPLIT = 0.75
# data-pair instances a side, and the current of each
LATCH_PAIR = dict(instances=3, current=0.3e-3)
SWING_TOLERANCE = 0.03
VCE_TOLERANCE = 0.01
HAND_TOLERANCE = 5e-3
HAND_SETTLED_V = 1e-9
HAND_SETTLED_K = 1e-6


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    supply: float = 3.7
    tolerance: float = 0.05
    swing: float = 0.45
    tail: float = 0.6e-3
    emitter_drop: float = 0.4
    vce_min: float = 0.3
    bvceo: float = 1.4
    bvcbo: float = 3.8
    bvebo: float = 1.0
    current_limit: float = 1.5e-3
    sources_per_line: int = 24
    window_density: str = "300u"
    # RPD at res_typ and 27 °C, the value benches/fc_bias_1_load.sp divides by
    pulldown_resistor: float = 2052.0
    rail_share: float = 0.01
    vre_sampled_min: float = 0.372
    vre_sampled_max: float = 0.428

    @property
    def load(self):
        return self.swing / self.tail

    @property
    def emitter_resistor(self):
        return self.emitter_drop / self.tail

    @property
    def supply_min(self):
        return self.supply * (1 - self.tolerance)

    @property
    def supply_max(self):
        return self.supply * (1 + self.tolerance)


@dataclass(frozen=True)
class Pick:
    value: float
    corner: str
    temp: float
    figure: str

    @property
    def run(self):
        return f"hbt_{self.corner}, {self.temp:g} °C, {self.figure}"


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


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


# sweep

def sweep(runner=spice.run, bench=BENCH, corners=HBT_CORNERS, temps=TEMPS, supply=Design.supply):
    table = {}
    for corner in corners:
        for temp in temps:
            point = spice.Corner(hbt=corner, temp=temp, vdd=supply)
            table[(corner, temp)] = runner(bench, point, expect=FIGURES, iterations=200, timeout=120)
    return table


def pick(table, names, choose):
    candidates = []
    for (corner, temp), figures in table.items():
        for name in names:
            if name not in figures:
                raise StudyError(f"{name} missing at hbt_{corner}, {temp:g} °C")
            candidates.append(Pick(figures[name], corner, temp, name))
    if not candidates:
        raise StudyError("nothing to pick from")
    return choose(candidates, key=lambda item: item.value)


def vbe_max(table, tag):
    return pick(table, [f"vbe_{mode}_{tag}" for mode in MODES], max)


def vbe_min(table, tag):
    return pick(table, [f"vbe_{mode}_{tag}" for mode in MODES], min)


def diode_max(table, tag):
    return pick(table, [f"vbe_diode_{tag}"], max)


def diode_min(table, tag):
    return pick(table, [f"vbe_diode_{tag}"], min)


def beta_min(table, tag):
    return pick(table, [f"beta_vce03_{tag}", f"beta_vce14_{tag}"], min)


# supply

def vee_min_stacked(vbe, vce_min, emitter_drop):
    return 3 * vbe + vce_min + emitter_drop


def vee_min_mirror(vbe, vce_min, emitter_drop):
    return 2 * vbe + vce_min + emitter_drop


def swing_window(vbe_follower, vbe_upper, bvceo):
    return vbe_follower + vbe_upper - bvceo, bvceo - vbe_follower


def source_vce(supply, levels, vbe, diodes, vd, emitter_drop, swing=0.0):
    return supply - levels * vbe - diodes * vd - emitter_drop - swing


def reverse_vbe(swing, vbe_on):
    # the pair's emitters sit V_BE below the high input and the off base ΔV lower still
    return swing - vbe_on


def supply_window(design, vbe_high, vbe_low, drop_high, drop_low):
    lowest = vee_min_stacked(vbe_high, design.vce_min, drop_high) / (1 - design.tolerance)
    highest = (design.bvceo + 3 * vbe_low + drop_low) / (1 + design.tolerance)
    return lowest, highest


# fc_bias_1 runs

def _with_netlists(bench, netlists, folder, body=None):
    # the deck with the extracted cells included under its title line
    title, _, text = Path(bench).read_text().partition("\n")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(bench).name
    includes = "".join(f".include {Path(netlist).resolve()}\n" for netlist in netlists)
    path.write_text(f"{title}\n{includes}{text if body is None else body}")
    return path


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
    return _with_netlists(bench, [netlist], folder, body)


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


def bias_sweep(runner=spice.run, design=Design(), netlist=EXTRACTED, corners=BIAS_CORNERS, temps=TEMPS):
    deck = compose_bias(BIAS_BENCH, netlist, prints=unprinted())
    runs = {}
    for corner in corners:
        for temp in temps:
            for supply in (design.supply_min, design.supply_max):
                point = spice.Corner(hbt=corner, res=corner, temp=temp, vdd=round(supply, 4))
                runs[(corner, temp, point.vdd)] = runner(deck, point, expect=BIAS_FIGURES, iterations=200,
                                                         timeout=120)
    return runs


def load_run(runner=spice.run, design=Design(), netlist=EXTRACTED):
    deck = compose_bias(LOAD_BENCH, netlist)
    point = spice.Corner(hbt=LOAD_POINT["corner"], res=LOAD_POINT["corner"], temp=LOAD_POINT["temp"],
                         vdd=design.supply)
    return runner(deck, point, expect=LOAD_FIGURES, iterations=200, timeout=120)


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


# tail error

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


def tail_budget(design, beta, bias, helper):
    rail = design.rail_share
    own = 1 / (beta + 1)
    share = helper["shift"] / design.emitter_drop
    return dict(rail=rail, own=own, helper=share, helper_shift=helper["shift"],
                bias_low=bias["low"], bias_high=bias["high"],
                low=rail + own + bias["low"], high=bias["high"] + share)


def swing_spread(design, budget):
    return design.swing * (1 - budget["low"]), design.swing * (1 + budget["high"])


# rppd and current density

def rppd_sheet(pdk_root=None, kit=spice.KIT):
    path = spice.models_dir(pdk_root, kit) / "cornerRES.lib"
    if not path.is_file():
        raise StudyError(f"model file missing: {path}")
    sheets = {}
    section = None
    for line in path.read_text(errors="replace").splitlines():
        opening = re.match(r"^\s*\.lib\s+(res_\w+)", line, re.IGNORECASE)
        if opening:
            section = opening.group(1).lower()
        match = re.match(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", line, re.IGNORECASE)
        if match and section:
            sheets[section] = float(match.group(1))
    for name in ("res_typ", "res_bcs", "res_wcs"):
        if name not in sheets:
            raise StudyError(f"no rsh_rppd in section {name} of {path}")
    return sheets


def rppd_factor(temp):
    delta = temp - RPPD_T0
    return 1 + RPPD_TC1 * delta + RPPD_TC2 * delta * delta


def current_extremes(design, sheets):
    typical = sheets["res_typ"]
    factors = [sheets[name] / typical * rppd_factor(temp)
               for name in ("res_bcs", "res_wcs") for temp in (TEMPS[0], TEMPS[-1])]
    return design.tail / max(factors), design.tail / min(factors)


# hand calculation

_OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


def evaluate(expression, names):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise StudyError(f"unknown name {node.id} in {expression!r}")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise StudyError(f"cannot evaluate {expression!r}")
    try:
        tree = ast.parse(expression.strip().strip("'\""), mode="eval")
    except SyntaxError:
        raise StudyError(f"cannot parse {expression!r}") from None
    return walk(tree)


def corner_params(corner, pdk_root=None, kit=spice.KIT):
    path = spice.models_dir(pdk_root, kit) / "cornerHBT.lib"
    if not path.is_file():
        raise StudyError(f"model file missing: {path}")
    text = path.read_text(errors="replace")
    match = re.search(rf"^\.lib\s+hbt_{corner}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"no section hbt_{corner} in {path}")
    return {name: float(value) for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", match.group(1), re.MULTILINE)}


def model_card(nx=1, corner="typ", pdk_root=None, kit=spice.KIT):
    path = spice.models_dir(pdk_root, kit) / "sg13g2_hbt_mod.lib"
    if not path.is_file():
        raise StudyError(f"model file missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if re.match(r"^\.model\s+npn13G2_NX_vbic\b", line))
    except StopIteration:
        raise StudyError(f"no npn13G2_NX_vbic model in {path}") from None

    raw = {}
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        name, _, expression = line[1:].partition("=")
        raw[name.strip().lower()] = expression.strip()

    names = dict(corner_params(corner, pdk_root, kit), Nx=nx, selft=1)
    wanted = ("is", "nf", "ikf", "ver", "vef", "pe", "me", "pc", "mc", "fc", "re", "rbx", "rbi",
              "ibei", "nei", "rth", "ea", "xis", "xre", "xrb", "tnom")
    missing = [name for name in wanted if name not in raw]
    if missing:
        raise StudyError(f"model card lacks {', '.join(missing)}")
    return {name: evaluate(raw[name], names) for name in wanted}


def _depletion(voltage, potential, grading, knee):
    # SPICE depletion charge with the linear extension above knee·potential
    if voltage < knee * potential:
        return potential / (1 - grading) * (1 - (1 - voltage / potential) ** (1 - grading))
    excess = voltage - knee * potential
    return (potential / (1 - grading) * (1 - (1 - knee) ** (1 - grading))
            + (1 - knee) ** (-grading) * excess
            + grading / (2 * potential) * (1 - knee) ** (-1 - grading) * excess * excess)


def hand_step(current, card, temp, intrinsic, device):
    """One pass of the hand V_BE from the last intrinsic V_BE and junction temperature."""
    tnom = card["tnom"] + KELVIN
    vt = BOLTZMANN * device / CHARGE
    ratio = device / tnom
    saturation = card["is"] * (ratio ** card["xis"] * math.exp(-card["ea"] * (1 - ratio) / vt)) ** (1 / card["nf"])
    base = card["ibei"] * (math.exp(intrinsic / (card["nei"] * vt)) - 1)
    collector = current - base
    early = 1 + _depletion(intrinsic, card["pe"], card["me"], card["fc"]) / card["ver"]
    forward = collector
    for _ in range(100):
        charge = 0.5 * (early + math.sqrt(early * early + 4 * forward / card["ikf"]))
        forward = collector * charge
    intrinsic = card["nf"] * vt * math.log(forward / saturation + 1)
    ohmic = current * card["re"] * ratio ** card["xre"] + base * (card["rbx"] + card["rbi"]) * ratio ** card["xrb"]
    vbe = intrinsic + ohmic
    heated = temp + KELVIN + card["rth"] * current * vbe
    return dict(vbe=vbe, intrinsic=intrinsic, ohmic=ohmic, device=heated, rise=heated - temp - KELVIN,
                saturation=saturation, early=early)


def hand_vbe(current, card, temp=27.0):
    """Diode-connected V_BE: ideal junction with self-heating, Early and knee terms, plus RE and RB drops."""
    state = dict(vbe=0.8, intrinsic=0.8, device=temp + KELVIN)
    for _ in range(200):
        step = hand_step(current, card, temp, state["intrinsic"], state["device"])
        if abs(step["vbe"] - state["vbe"]) < HAND_SETTLED_V and abs(step["device"] - state["device"]) < HAND_SETTLED_K:
            return step
        state = step
    raise StudyError("hand calculation did not settle")


def compare_hand(hand, simulated, tolerance=HAND_TOLERANCE):
    difference = hand - simulated
    if not abs(difference) <= tolerance:
        raise StudyError(f"hand V_BE {hand:.4f} V and simulated {simulated:.4f} V differ by "
                         f"{difference * 1e3:+.1f} mV, more than {tolerance * 1e3:.0f} mV")
    return difference


# kit statements

def mismatch_statement(pdk_root=None, kit=spice.KIT):
    models = spice.models_dir(pdk_root, kit)
    corners = (models / "cornerHBT.lib").read_text(errors="replace")
    sections = re.findall(r"^\.lib\s+(hbt_\w+_mismatch)\s*$", corners, re.IGNORECASE | re.MULTILINE)
    mismatch = (models / "sg13g2_hbt_mod_mismatch.lib").read_text(errors="replace")
    block = re.search(r"^\.subckt\s+npn13G2\s.*?^\.ends", mismatch, re.MULTILINE | re.DOTALL)
    if not sections or not block:
        raise StudyError("no npn13G2 mismatch terms found in the kit")
    area = re.search(r"^\.param\s+qarea\s*=\s*'([^']+)'", block.group(0), re.MULTILINE)
    instance = re.search(r"^Q\w+.*$", block.group(0), re.MULTILINE)
    if not area or not instance or "area=qarea" not in instance.group(0).replace(" ", ""):
        raise StudyError("npn13G2 mismatch block has no area spread")
    sigma = re.match(r"\s*agauss\(\s*1\s*,\s*([0-9.]+)\s*,", area.group(1))
    if not sigma:
        raise StudyError(f"npn13G2 area spread is not agauss(1, sigma, ...): {area.group(1)}")
    return dict(sections=sections, area=area.group(1), instance=instance.group(0).strip(),
                scales_with_nx="Nx" in area.group(1), area_sigma=float(sigma.group(1)))


# sampled runs

def sampled(runner, deck, expect, point=SAMPLED_POINT, vdd=Design.supply, count=SAMPLES, workers=WORKERS,
            unsolved=False, timeout=120):
    # with unsolved, a sample that ngspice cannot solve stands as None, to be counted, instead of ending the study
    corners = [spice.Corner(hbt=point["hbt"], res=point["res"], temp=point["temp"], vdd=vdd, seed=seed)
               for seed in range(1, count + 1)]

    def one(corner):
        try:
            return runner(deck, corner, expect=expect, iterations=200, timeout=timeout)
        except spice.SpiceError:
            if not unsolved:
                raise
            return None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, corners))


def corner_ends(runner, deck, bias, **options):
    # the sampled sets at the grid points where V_RE is least and greatest
    ends = {}
    for name, pick in (("low", bias["lowest"]), ("high", bias["highest"])):
        point = dict(hbt=f"{pick.corner}_mismatch", res=f"{pick.corner}_mismatch", temp=pick.temp)
        ends[name] = dict(pick=pick, samples=sampled(runner, deck, BIAS_FIGURES, point, pick.supply, unsolved=True,
                                                     **options))
    return ends


def sample_spread(samples, name):
    values = []
    for index, figures in enumerate(samples, 1):
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} missing or garbled in sample {index}: {value!r}")
        values.append(float(value))
    if len(values) < 2:
        raise StudyError(f"{name}: {len(values)} samples cannot give a spread")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return dict(mean=mean, sigma=sigma, low=mean - 3 * sigma, high=mean + 3 * sigma, count=len(values))


def rppd_mismatch(pdk_root=None, kit=spice.KIT):
    path = spice.models_dir(pdk_root, kit) / "resistors_mod_mismatch.lib"
    if not path.is_file():
        raise StudyError(f"model file missing: {path}")
    block = re.search(r"^\.subckt\s+rppd\s.*?^\.ends", path.read_text(errors="replace"),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise StudyError(f"no rppd subcircuit in {path}")
    terms = {}
    for name in ("smm_rsh", "smm_w", "smm_l", "rzspec", "weff"):
        match = re.search(rf"^\+\s*{name}\s*=\s*([^\s;]+)", block.group(0), re.IGNORECASE | re.MULTILINE)
        if not match:
            raise StudyError(f"rppd mismatch block in {path} has no {name}")
        terms[name] = match.group(1)
    widen = re.fullmatch(r"w\+([0-9.eE+-]+)", terms.pop("weff"))
    if not widen:
        raise StudyError(f"rppd weff in {path} is not w plus a constant")
    try:
        return dict({name: float(value) for name, value in terms.items()}, xw=float(widen.group(1)))
    except ValueError:
        raise StudyError(f"garbled rppd mismatch terms in {path}: {terms}") from None


def hand_resistor_sigma(width, length, terms, sheet):
    # relative sigma of one rppd, w and l in um; the contact resistance carries no spread
    effective = width + terms["xw"] * 1e6
    body = sheet * length / effective
    contacts = 2 * terms["rzspec"] / (width * 1e-6)
    spread = math.sqrt((terms["smm_rsh"] / 100) ** 2 / (width * length)
                       + (terms["smm_w"] / width) ** 2 / length + (terms["smm_l"] / length) ** 2 / width)
    return spread * body / (body + contacts)


def hand_ratio_sigma(pair, terms, sheet):
    load, emitter = pair
    return math.hypot(hand_resistor_sigma(*load, terms, sheet), hand_resistor_sigma(*emitter, terms, sheet))


def hand_vbe_sigma(hand, card, area_sigma):
    # a larger area lowers the junction term by n_F·V_T and the ohmic drops in proportion
    junction = card["nf"] * BOLTZMANN * hand["device"] / CHARGE
    return area_sigma * (junction + hand["ohmic"])


def compare_spread(hand, sampled):
    if not sampled > 0:
        raise StudyError(f"sampled spread {sampled!r} is not positive")
    return hand / sampled - 1


# mirror latch

def compose_latch(bench, names=(LATCH, "fc_bias_1"), folder=COMPOSED):
    netlists = [spice.BUILD / "extracted" / f"{name}.spice" for name in names]
    for name, netlist in zip(names, netlists):
        if not netlist.is_file():
            raise StudyError(f"extracted netlist of {name} missing: {netlist} (run make extract)")
    return _with_netlists(bench, netlists, folder)


def latch_runs(runner=spice.run, design=Design(), corners=BIAS_CORNERS, temps=TEMPS):
    """Bench text of the latch at every bias grid point and at tt, 27 °C and V_S."""
    deck = compose_latch(LATCH_BENCH)
    points = [(corner, temp, supply) for corner in corners for temp in temps
              for supply in (design.supply_min, design.supply_max)]
    points.append((LATCH_POINT["corner"], LATCH_POINT["temp"], design.supply))
    runs = {}
    for corner, temp, supply in points:
        point = spice.Corner(hbt=corner, res=corner, temp=temp, vdd=round(supply, 4))
        _, runs[(corner, temp, point.vdd)] = runner(deck, point, expect=("icc_ma",), iterations=200, timeout=120,
                                                    with_output=True)
    return runs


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


def resistor_value(width, length, terms, sheet):
    # rppd body over its effective width, and the contact resistance at both ends
    return sheet * length / (width + terms["xw"] * 1e6) + 2 * terms["rzspec"] / (width * 1e-6)


def latch_hand(runs, table, terms, sheet, design=Design()):
    key = (LATCH_POINT["corner"], LATCH_POINT["temp"], round(design.supply, 4))
    if key not in runs:
        raise StudyError("no latch run at tt, 27 °C and V_S for the hand comparisons")
    sampled = latch.read(runs[key])
    found = latch.swings(sampled)
    tail = latch.tail_current(sampled, LATCH, 18)
    load = next(device for device in CELLS[LATCH].DEVICES if device.name == "RL1")
    resistance = resistor_value(*load.size, terms, sheet)
    swing = found["transparent"]["Q_N"]
    hand_swing = LATCH_SPLIT * tail * resistance
    rows = {row.device: row for row in latch.stresses(sampled, LATCH, LATCH_POINT["temp"]) if row.point == 18}
    vbe = table[(LATCH_POINT["corner"], LATCH_POINT["temp"])]["vbe_vce03_300u"]
    run = f"latch_mirror, hbt/res_{LATCH_POINT['corner']}, {LATCH_POINT['temp']:g} °C, {design.supply:g} V"
    return dict(run=run, tail=tail, resistance=resistance, swing=swing, hand_swing=hand_swing,
                swing_ratio=hand_swing / swing, vbe=vbe, vce=rows["QD1A"].vce, hand_vce=vbe - swing)


def pair_offset_sigma(hand, card, area_sigma, instances=LATCH_PAIR["instances"]):
    # two sides, each the mean of its instances' area factors
    return math.sqrt(2 / instances) * hand_vbe_sigma(hand, card, area_sigma)


# study

def study(table, runs, design=Design(), sheets=None, hand=None, load=None, sampled_runs=None, latch_runs=None,
          latch_terms=None):
    results = dict(design=design, table=table, runs=runs, sheets=sheets)

    high = {tag: vbe_max(table, tag) for tag in DENSITIES}
    low = {tag: vbe_min(table, tag) for tag in DENSITIES}
    results["high"], results["low"] = high, low
    results["diode_high"] = diode_max(table, "600u")
    results["diode_low"] = diode_min(table, "300u")
    results["beta"] = beta_min(table, "600u")

    unit = high["600u"]
    results["windows"] = {tag: swing_window(high[tag].value, high[tag].value, design.bvceo) for tag in DENSITIES}
    window = results["windows"][design.window_density]

    results["bias"] = bias_share(runs, design.emitter_drop)
    results["helper"] = helper_worst(design, runs, table, sheets)
    results["stress"] = device_stress(runs)
    currents = [BiasPick(pulldown_current(design, point.value, point.corner, point.temp, sheets), point.corner,
                         point.temp, point.supply, "vb") for point in bias_points(runs, "vb")]
    results["pulldown"] = (min(currents, key=lambda point: point.value), max(currents, key=lambda point: point.value))
    budget = tail_budget(design, results["beta"].value, results["bias"], results["helper"])
    results["budget"] = budget
    spread = swing_spread(design, budget)
    results["spread"] = spread

    drop_high = design.emitter_drop * (1 + budget["high"])
    drop_low = design.emitter_drop * (1 - budget["low"])
    results["drops"] = drop_low, drop_high
    results["vee_stacked"] = vee_min_stacked(unit.value, design.vce_min, drop_high)
    results["vee_mirror"] = vee_min_mirror(unit.value, design.vce_min, drop_high)
    results["supply_window"] = supply_window(design, unit.value, low["300u"].value, drop_high, drop_low)

    coldest = unit.value
    hottest = low["300u"].value
    diode_cold = results["diode_high"].value
    diode_hot = results["diode_low"].value
    kinds = []
    for label, levels, swing in (("stacked latch tail", 3, 0.0),
                                 ("gate on E-level inputs", 2, 0.0),
                                 ("gate on C-level inputs", 1, 0.0)):
        diodes = 3 - levels
        least = source_vce(design.supply_min, levels, coldest, diodes, diode_cold, drop_high)
        greatest = source_vce(design.supply_max, levels, hottest, diodes, diode_hot, drop_low)
        kinds.append(dict(label=label, levels=levels, diodes=diodes, least=least, greatest=greatest, used=True))
    for diodes in (2, 1):
        least = source_vce(design.supply_min, 1, coldest, diodes, diode_cold, drop_high, swing=spread[1])
        greatest = source_vce(design.supply_max, 1, hottest, diodes, diode_hot, drop_low)
        kinds.append(dict(label="E-level follower", levels=1, diodes=diodes, least=least, greatest=greatest, used=False))
    results["kinds"] = kinds

    if sheets is not None:
        smallest, largest = current_extremes(design, sheets)
        results["current"] = (smallest * (1 - budget["low"]), largest * (1 + budget["high"]))

    checks = [
        ("V_EE,min of the stacked latch at −5%", results["vee_stacked"], design.supply_min, "<=", "V"),
        ("V_EE,min of the mirror latch at −5%", results["vee_mirror"], design.supply_min, "<=", "V"),
        ("least ΔV against the window", spread[0], window[0], ">=", "V"),
        ("greatest ΔV against the window", spread[1], window[1], "<=", "V"),
        ("reverse V_BE of an off pair device", reverse_vbe(spread[1], low["300u"].value), design.bvebo, "<=", "V"),
        ("V_CB of an off upper device", unit.value + spread[1], design.bvcbo, "<=", "V"),
    ]
    for kind in kinds:
        if kind["used"]:
            checks.append((f"least V_CE, {kind['label']}", kind["least"], design.vce_min, ">=", "V"))
            checks.append((f"greatest V_CE, {kind['label']}", kind["greatest"], design.bvceo, "<=", "V"))
    if "current" in results:
        checks.append(("unit tail per Nx", results["current"][1], design.current_limit, "<=", "A"))
    stress = results["stress"]
    checks.append(("greatest V_CE in fc_bias_1", max(row["greatest"].value for row in stress), design.bvceo, "<=", "V"))
    checks.append(("least V_CE in fc_bias_1", min(row["least"].value for row in stress), design.vce_min, ">=", "V"))
    checks.append(("collector current per Nx in fc_bias_1", max(row["current"].value for row in stress),
                   design.current_limit, "<=", "A"))
    if hand is not None:
        simulated = table[(HAND_POINT["corner"], HAND_POINT["temp"])][HAND_POINT["figure"]]
        results["hand"] = dict(hand, simulated=simulated, difference=hand["vbe"] - simulated)
        checks.append(("hand V_BE against simulation", abs(hand["vbe"] - simulated), HAND_TOLERANCE, "<=", "V"))
    if load is not None:
        results["load"] = load_check(load, design)
        checks.append(("hand helper shift against bias_load, |ratio − 1|", abs(results["load"]["ratio"] - 1),
                       LOAD_TOLERANCE, "<=", ""))
    if sampled_runs is not None:
        figures = sampled_runs["mismatch"]
        results["sampled"] = dict(vbe=sample_spread(figures, "vbe_600u"),
                                  ratios={name: sample_spread(figures, name) for name in RATIO_PAIRS},
                                  bias=sample_spread(sampled_runs["bias"], "vre"))
        ratio = results["sampled"]["ratios"]["ratio_w2"]
        ratio_share = ratio["sigma"] / ratio["mean"]
        results["sampled"]["ends"] = {}
        for end, entry in sampled_runs.get("ends", {}).items():
            solved = [figures for figures in entry["samples"] if figures is not None]
            figures_end = sample_spread(solved, "vre")
            share = math.hypot(figures_end["sigma"] / figures_end["mean"], ratio_share)
            swing = spread[1] * (1 + 3 * share) if end == "high" else spread[0] * (1 - 3 * share)
            results["sampled"]["ends"][end] = dict(figures_end, pick=entry["pick"], share=share, swing=swing,
                                                   unsolved=len(entry["samples"]) - len(solved), total=len(entry["samples"]))
            if end == "high":
                checks.append(("greatest ΔV plus 3σ at the V_RE corner end", swing, window[1], "<=", "V"))
            else:
                checks.append(("least ΔV less 3σ at the V_RE corner end", swing, window[0], ">=", "V"))
        if results["sampled"]["ends"]:
            checks.append(("unsolved samples at the V_RE corner ends",
                            sum(entry["unsolved"] for entry in results["sampled"]["ends"].values()), 0, "<=", "count"))
        sampled_bias = results["sampled"]["bias"]
        checks.append(("sampled V_RE of fc_bias_1, mean − 3σ", sampled_bias["low"], design.vre_sampled_min, ">=", "V"))
        checks.append(("sampled V_RE of fc_bias_1, mean + 3σ", sampled_bias["high"], design.vre_sampled_max, "<=", "V"))
        if hand is not None and "area_sigma" in sampled_runs:
            expected = hand_vbe_sigma(hand, sampled_runs["card"], sampled_runs["area_sigma"])
            results["sampled"]["vbe_hand"] = expected
            checks.append(("hand V_BE spread against sampled, |ratio − 1|",
                           abs(compare_spread(expected, results["sampled"]["vbe"]["sigma"])), SPREAD_TOLERANCE, "<=", ""))
        if "rppd" in sampled_runs:
            results["sampled"]["ratio_hand"] = {}
            for name, pair in RATIO_PAIRS.items():
                expected = hand_ratio_sigma(pair, sampled_runs["rppd"], sampled_runs["sheet"])
                results["sampled"]["ratio_hand"][name] = expected
                measured = results["sampled"]["ratios"][name]
                checks.append((f"hand rppd ratio spread at {pair[0][0]:g} µm against sampled, |ratio − 1|",
                               abs(compare_spread(expected, measured["sigma"] / measured["mean"])),
                               SPREAD_TOLERANCE, "<=", ""))
    if latch_runs is not None:
        groups = latch_stress(latch_runs, design=design)
        results["latch"] = dict(groups=groups)
        conducting = [entry for entry in groups.values() if entry["least"] is not None]
        checks.append(("greatest V_CE in fc_latch_mirror_1", max(entry["greatest"][0] for entry in conducting),
                       design.bvceo, "<=", "V"))
        checks.append(("least V_CE in fc_latch_mirror_1", min(entry["least"][0] for entry in conducting),
                       design.vce_min, ">=", "V"))
        checks.append(("greatest off-state V_CB in fc_latch_mirror_1",
                       max(entry["vcb"][0] for entry in groups.values() if entry["vcb"] is not None),
                       design.bvcbo, "<=", "V"))
        checks.append(("collector current per Nx in fc_latch_mirror_1",
                       max(entry["current"][0] for entry in groups.values()), design.current_limit, "<=", "A"))
        if latch_terms is not None:
            compared = latch_hand(latch_runs, table, latch_terms["rppd"], latch_terms["sheet"], design)
            results["latch"]["hand"] = compared
            checks.append(("hand swing of fc_latch_mirror_1 against latch_mirror, |ratio − 1|",
                           abs(compared["swing_ratio"] - 1), SWING_TOLERANCE, "<=", ""))
            checks.append(("hand V_CE of QD1 against latch_mirror", abs(compared["hand_vce"] - compared["vce"]),
                           VCE_TOLERANCE, "<=", "V"))
            if "offset" in latch_terms:
                spread = sample_spread(latch_terms["offset"], "offset_mv")
                expected = pair_offset_sigma(latch_terms["hand"], latch_terms["card"], latch_terms["area_sigma"])
                results["latch"]["offset"] = dict(spread, hand=expected)
                checks.append(("hand offset spread of fc_latch_mirror_1 against sampled, |ratio − 1|",
                               abs(compare_spread(expected * 1e3, spread["sigma"])), SPREAD_TOLERANCE, "<=", ""))

    results["checks"] = [(name, value, limit, sense, unit_name,
                          value <= limit if sense == "<=" else value >= limit)
                         for name, value, limit, sense, unit_name in checks]
    return results


# document

def grid(header, rows, title=None):
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    if title:
        return f".. table:: {title}\n\n" + "\n".join("   " + line for line in lines)
    return "\n".join(lines)


# float() first, so that an undefined figure raises jinja2's UndefinedError and not a format error

def number(value, spec="g"):
    return format(float(value), spec)


def milli(value, spec="g"):
    return format(float(value) * 1e3, spec)


def micro(value, spec="g"):
    return format(float(value) * 1e6, spec)


def volts(value, digits=3):
    return f"{float(value):.{digits}f} V"


def millivolts(value):
    return f"{float(value) * 1e3:.1f} mV"


def milliamps(value):
    return f"{float(value) * 1e3:.3f} mA"


def percent(value, spec=".2f"):
    return f"{float(value) * 100:{spec}}%"


def quantity(value, unit_name):
    if unit_name == "A":
        return milliamps(value)
    if unit_name == "count":
        return number(value)
    if not unit_name:
        return number(value, ".3f")
    return volts(value, 4)


def _relative(path):
    return Path(path).relative_to(spice.ROOT).as_posix()


def page_context(results, mismatch):
    design = results["design"]
    table = results["table"]
    high = results["high"]
    spread = results["spread"]
    window = results["windows"][design.window_density]
    reference = results["windows"]["600u"]
    sheets = results.get("sheets")

    sweep_rows = []
    for corner in HBT_CORNERS:
        for temp in TEMPS:
            figures = table[(corner, temp)]
            sweep_rows.append([f"hbt_{corner}", f"{temp:g}"]
                              + [f"{figures[f'vbe_{mode}_{tag}']:.4f}" for tag in DENSITIES for mode in MODES]
                              + [f"{figures['beta_vce03_600u']:.0f}"])
    offset = max(figures[f"vbe_vce03_{tag}"] - figures[f"vbe_diode_{tag}"]
                 for figures in table.values() for tag in DENSITIES)

    kind_rows = [(kind["label"], kind["levels"], kind["diodes"], volts(kind["least"]), volts(kind["greatest"]),
                  "yes" if kind["used"] else "no") for kind in results["kinds"]]
    window_rows = [(f"{DENSITIES[tag] * 1e3:g} mA per Nx", volts(high[tag].value), volts(results["windows"][tag][0]),
                    volts(results["windows"][tag][1]), high[tag].run) for tag in DENSITIES]

    bias_rows = []
    for (corner, temp, supply), figures in results["runs"].items():
        bias_rows.append((f"hbt/res_{corner}", f"{temp:g}", f"{supply:g}", f"{figures['vb']:.4f}",
                          f"{figures['vre']:.4f}", f"{figures['iunit_ma']:.4f}", f"{figures['icc_ma']:.3f}",
                          milli(pulldown_current(design, figures["vb"], corner, temp, sheets), ".3f")))

    unit_current = None
    if "current" in results:
        units = bias_points(results["runs"], "iunit_ma")
        unit_current = (min(units, key=lambda point: point.value), max(units, key=lambda point: point.value))

    check_rows = [(name, quantity(value, unit_name), f"{'≤' if sense == '<=' else '≥'} {quantity(limit, unit_name)}",
                   "pass" if ok else "FAIL")
                  for name, value, limit, sense, unit_name, ok in results["checks"]]

    sampled_figures = results.get("sampled")
    rppd_terms = results["rppd"] if sampled_figures and "ratio_hand" in sampled_figures else None
    spread_rows, end_rows = [], []
    sampled_bias_run = None
    if sampled_figures:
        sampled_run = (f"mismatch, hbt/res_typ_mismatch, {SAMPLED_POINT['temp']:g} °C, seeds 1 to "
                       f"{sampled_figures['vbe']['count']}")
        spread_rows = [("V_BE at 0.6 mA, Nx = 1", millivolts(sampled_figures.get("vbe_hand", float("nan"))),
                        millivolts(sampled_figures["vbe"]["sigma"]), sampled_run)]
        for name, pair in RATIO_PAIRS.items():
            measured = sampled_figures["ratios"][name]
            spread_rows.append((f"R_L/R_E at {pair[0][0]:g} µm",
                                percent(sampled_figures.get("ratio_hand", {}).get(name, float("nan"))),
                                percent(measured["sigma"] / measured["mean"]), sampled_run))
        sampled_bias_run = (f"bias, hbt/res_typ_mismatch, {SAMPLED_POINT['temp']:g} °C, {design.supply:g} V, "
                            f"seeds 1 to {sampled_figures['bias']['count']}")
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

    latch_rows, latch_hand_rows, latch_offset = [], [], None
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
            latch_rows.append((name, f"{count} × {nx}",
                               volts(entry["least"][0]) if on else "off", entry["least"][1] if on else "",
                               volts(entry["greatest"][0]) if on else "off", entry["greatest"][1] if on else "",
                               volts(entry["vcb"][0]) if entry["vcb"] else "on", entry["vcb"][1] if entry["vcb"] else "",
                               milliamps(entry["current"][0]), "pass" if passed else "FAIL"))
        compared = results["latch"].get("hand")
        if compared:
            latch_hand_rows = [
                ("tail current, QTA and QTB", milliamps(compared["tail"]), compared["run"]),
                ("R_L from the rppd model card", f"{compared['resistance']:.1f} Ω", "arithmetic"),
                ("hand swing, 3/4 of the tail times R_L", volts(compared["hand_swing"], 4), "arithmetic"),
                ("swing of Q_N, transparent", volts(compared["swing"], 4), compared["run"]),
                ("V_BE at 0.3 mA, V_CE = 0.3 V", volts(compared["vbe"], 4),
                 f"vbe, hbt_{LATCH_POINT['corner']}, {LATCH_POINT['temp']:g} °C, vbe_vce03_300u"),
                ("hand V_CE of QD1, V_BE less the swing", volts(compared["hand_vce"], 4), "arithmetic"),
                ("V_CE of QD1A, transparent with D high", volts(compared["vce"], 4), compared["run"]),
            ]
        latch_offset = results["latch"].get("offset")
    latch_offset_rows = []
    if latch_offset:
        run = (f"latch_mirror_offset, hbt/res_typ_mismatch, {SAMPLED_POINT['temp']:g} °C, seeds 1 to "
               f"{latch_offset['count']}")
        latch_offset_rows = [("hand σ", f"{latch_offset['hand'] * 1e3:.2f} mV", "arithmetic"),
                             ("sampled σ", f"{latch_offset['sigma']:.2f} mV", run),
                             ("sampled mean − 3σ", f"{latch_offset['low']:.1f} mV", run),
                             ("sampled mean + 3σ", f"{latch_offset['high']:.1f} mV", run)]
    return dict(
        latch_offset_rows=latch_offset_rows,
        latch_rows=latch_rows,
        latch_hand_rows=latch_hand_rows,
        latch_offset=latch_offset,
        latch_pair=LATCH_PAIR,
        latch_tolerances=dict(swing=SWING_TOLERANCE, vce=VCE_TOLERANCE, spread=SPREAD_TOLERANCE),
        command=COMMAND,
        benches=dict(vbe=_relative(BENCH), bias=_relative(BIAS_BENCH), load=_relative(LOAD_BENCH),
                     mismatch=_relative(MISMATCH_BENCH), latch=_relative(LATCH_BENCH),
                     latch_offset=_relative(LATCH_OFFSET_BENCH)),
        design=design,
        supply_window=results["supply_window"],
        window=window,
        window_current=DENSITIES[design.window_density],
        pulldown=results["pulldown"],
        sweep_rows=sweep_rows,
        high=high,
        low=results["low"],
        diode_high=results["diode_high"],
        diode_low=results["diode_low"],
        beta=results["beta"],
        offset=offset,
        hand=results.get("hand"),
        hand_point=HAND_POINT,
        hand_tolerance=HAND_TOLERANCE,
        unit=high["600u"],
        drop_high=results["drops"][1],
        vee_stacked=results["vee_stacked"],
        vee_mirror=results["vee_mirror"],
        stacked_margin=design.supply_min - results["vee_stacked"],
        mirror_margin=design.supply_min - results["vee_mirror"],
        kind_rows=kind_rows,
        window_rows=window_rows,
        fits=reference[0] <= spread[0] and spread[1] <= reference[1],
        spread=spread,
        spread_margins=(spread[0] - window[0], window[1] - spread[1]),
        bias_rows=bias_rows,
        bias=results["bias"],
        helper=results["helper"],
        budget=results["budget"],
        rail_drop=results["budget"]["rail"] * design.emitter_drop,
        load=results.get("load"),
        load_limits=(1 - LOAD_TOLERANCE, 1 + LOAD_TOLERANCE),
        current=results.get("current"),
        unit_current=unit_current,
        rppd_law=dict(tc1=RPPD_TC1, tc2=RPPD_TC2),
        check_rows=check_rows,
        mismatch=mismatch,
        rppd_terms=rppd_terms,
        sampled=sampled_figures,
        spread_rows=spread_rows,
        sampled_bias_run=sampled_bias_run,
        end_rows=end_rows,
        run_count=len(results["runs"]),
        unprinted=list(results.get("unprinted", ())),
        stress_rows=stress_rows,
    )


def render_page(values, template=TEMPLATE):
    template = Path(template)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(template.parent),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    environment.filters.update(number=number, milli=milli, micro=micro, volts=volts, millivolts=millivolts,
                               milliamps=milliamps, percent=percent)
    environment.globals["grid"] = grid
    return environment.get_template(template.name).render(values)


def render(results, mismatch, template=TEMPLATE):
    return render_page(page_context(results, mismatch), template)


def generate(runner=spice.run):
    design = Design()
    table = sweep(runner)
    runs = bias_sweep(runner, design)
    sheets = rppd_sheet()
    card = model_card(HAND_POINT["nx"], HAND_POINT["corner"])
    hand = hand_vbe(HAND_POINT["current"], card, HAND_POINT["temp"])
    mismatch = mismatch_statement()
    terms = rppd_mismatch()
    deck = compose_bias(BIAS_BENCH, prints=unprinted())
    sampled_runs = dict(
        mismatch=sampled(runner, MISMATCH_BENCH, MISMATCH_FIGURES),
        bias=sampled(runner, deck, BIAS_FIGURES),
        ends=corner_ends(runner, deck, bias_share(runs, design.emitter_drop), timeout=ENDS_TIMEOUT),
        card=card, area_sigma=mismatch["area_sigma"], rppd=terms, sheet=sheets["res_typ"])
    latch_terms = dict(rppd=terms, sheet=sheets["res_typ"], card=card, area_sigma=mismatch["area_sigma"],
                       hand=hand_vbe(LATCH_PAIR["current"], card, LATCH_POINT["temp"]),
                       offset=sampled(runner, compose_latch(LATCH_OFFSET_BENCH), ("offset_mv",)))
    results = study(table, runs, design, sheets, hand, load_run(runner, design), sampled_runs,
                    latch_runs(runner, design), latch_terms)
    results["rppd"] = terms
    results["sizes"] = device_sizes()
    results["unprinted"] = unprinted()
    return render(results, mismatch), results


def main():
    text, results = generate()
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)

    failed = [check[0] for check in results["checks"] if not check[-1]]
    for name in failed:
        print(f"FAIL {name}", file=sys.stderr)
    print(f"wrote {DOC.relative_to(spice.ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
