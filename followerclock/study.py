import ast
import math
import operator
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from followerclock import spice

BENCH = spice.ROOT / "benches" / "vbe.sp"
BIAS_BENCH = spice.ROOT / "benches" / "fc_bias_1.sp"
LOAD_BENCH = spice.ROOT / "benches" / "fc_bias_1_load.sp"
MISMATCH_BENCH = spice.ROOT / "benches" / "mismatch.sp"
EXTRACTED = spice.BUILD / "extracted" / "fc_bias_1.spice"
SCHEMATIC = spice.ROOT / "cells" / "fc_bias_1" / "fc_bias_1.spice"
COMPOSED = spice.BUILD / "study"
DOC = spice.ROOT / "doc" / "supply.rst"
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

def compose_bias(bench, netlist=EXTRACTED, prints=(), folder=COMPOSED):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"extracted netlist of fc_bias_1 missing: {netlist} (run make extract)")
    title, _, body = Path(bench).read_text().partition("\n")
    if prints:
        lines = "".join(f'echo "{name} = $&{name}"\n' for name in prints)
        if "\n.endc" not in body:
            raise StudyError(f"no .endc in {bench}")
        body = body.replace("\n.endc", "\n" + lines.rstrip("\n") + "\n.endc", 1)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(bench).name
    path.write_text(f"{title}\n.include {netlist.resolve()}\n{body}")
    return path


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


# study

def study(table, runs, design=Design(), sheets=None, hand=None, load=None, sampled_runs=None):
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
    results["checks"] = [(name, value, limit, sense, unit_name,
                          value <= limit if sense == "<=" else value >= limit)
                         for name, value, limit, sense, unit_name in checks]
    return results


# document

def _table(header, rows, title=None):
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    if title:
        return f".. table:: {title}\n\n" + "\n".join("   " + line for line in lines) + "\n"
    return "\n".join(lines) + "\n"


def _v(value):
    return f"{value:.3f} V"


def _mv(value):
    return f"{value * 1e3:.1f} mV"


def _quantity(value, unit_name):
    if unit_name == "A":
        return f"{value * 1e3:.3f} mA"
    if unit_name == "count":
        return f"{value:g}"
    if not unit_name:
        return f"{value:.3f}"
    return f"{value:.4f} V"


def _pct(value):
    return f"{value * 100:.2f}%"


def render(results, mismatch):
    design = results["design"]
    table = results["table"]
    high, low = results["high"], results["low"]
    unit = high["600u"]
    budget = results["budget"]
    bias = results["bias"]
    helper = results["helper"]
    spread = results["spread"]
    window = results["windows"][design.window_density]
    drop_low, drop_high = results["drops"]
    supply_low, supply_high = results["supply_window"]
    out = []
    add = out.append

    add("Supply study\n============\n")
    add(f".. This page is generated by ``{COMMAND}``; edit followerclock/study.py, not this file.\n")
    add("The library runs from one supply V_S = VCC − VEE with VEE at 0 V. Every current source is an "
        "npn13G2 with its base on a bias line VB and an rppd emitter resistor R_E to VEE, so its current is "
        "I = (V_B − V_BE)/R_E and its emitter sits at V_RE = I·R_E. The stacked two-level latch sets the "
        "supply, because its tail lies three V_BE below VCC. The swing ΔV is limited by the collector-emitter "
        "breakdown of the conducting devices in that latch.\n")

    add("Library values\n--------------\n")
    add(_table(("value", "nominal", "note"), [
        ("V_S", f"{design.supply:g} V", f"±{design.tolerance * 100:g}%, window {supply_low:.3f} V to {supply_high:.3f} V"),
        ("ΔV", f"{design.swing * 1e3:g} mV", f"window {window[0] * 1e3:.1f} mV to {window[1] * 1e3:.1f} mV"),
        ("I0", f"{design.tail * 1e3:g} mA", "unit tail, one npn13G2 with Nx = 1"),
        ("V_RE", f"{design.emitter_drop:g} V", "set by fc_bias_1"),
        ("I_PD", f"{results['pulldown'][0].value * 1e3:.3f} mA to {results['pulldown'][1].value * 1e3:.3f} mA",
         "current of RPD in fc_bias_1, V_B/RPD over the bias runs"),
        ("R_E", f"{design.emitter_resistor:.0f} Ω", "rppd"),
        ("R_L", f"{design.load:.0f} Ω", "rppd, ΔV = V_RE·R_L/R_E"),
        ("V_CE,min", f"{design.vce_min:g} V", "least V_CE of a conducting current source"),
        ("sources per VB line", str(design.sources_per_line), "N in the tail error"),
    ], "Values fixed by the study"))
    add(f"Every simulated figure on this page comes from ``{COMMAND}``, which runs two testbenches through "
        "followerclock.spice. benches/vbe.sp runs at res_typ, cap_typ and mos_tt with the HBT corner and "
        "temperature named beside the figure. The bias runs (named bias) take benches/fc_bias_1.sp with the "
        "extracted netlist of fc_bias_1 included, at cap_typ and mos_tt with hbt and res at the same corner, "
        "and name the corner, temperature and supply. Figures without a run are arithmetic on those.\n")

    add("Base-emitter voltage\n--------------------\n")
    add("benches/vbe.sp sweeps one voltage over three npn13G2 with Nx = 1 and measures V_BE where the "
        "collector current crosses 0.3 mA and 0.6 mA. One device is diode-connected (vbe_diode), the others "
        "are held at V_CE = 0.3 V (vbe_vce03) and V_CE = 1.4 V (vbe_vce14). Self-heating is on in the kit's "
        "model, so the lowest V_CE gives the highest V_BE and the highest V_CE the lowest. A switching device "
        "runs at its average power, which lies between the two, so the study takes V_BE,max from the highest "
        "of the three and V_BE,min from the lowest. Level diodes use the diode-connected figure. The extremes "
        "hold for cell devices and diodes that run between 0.3 mA and 0.6 mA per Nx.\n")
    rows = []
    for corner in HBT_CORNERS:
        for temp in TEMPS:
            figures = table[(corner, temp)]
            rows.append([f"hbt_{corner}", f"{temp:g}"] +
                        [f"{figures[f'vbe_{mode}_{tag}']:.4f}" for tag in DENSITIES for mode in MODES] +
                        [f"{figures['beta_vce03_600u']:.0f}"])
    add(_table(("corner", "°C", "diode 0.3", "vce03 0.3", "vce14 0.3", "diode 0.6", "vce03 0.6", "vce14 0.6", "β 0.6"),
               rows, "V_BE in volts at 0.3 and 0.6 mA per Nx, and β at 0.6 mA and V_CE = 0.3 V"))
    add(_table(("figure", "value", "run"), [
        ("V_BE,max at 0.6 mA", _v(high["600u"].value), high["600u"].run),
        ("V_BE,max at 0.3 mA", _v(high["300u"].value), high["300u"].run),
        ("V_BE,min at 0.6 mA", _v(low["600u"].value), low["600u"].run),
        ("V_BE,min at 0.3 mA", _v(low["300u"].value), low["300u"].run),
        ("diode V_D,max at 0.6 mA", _v(results["diode_high"].value), results["diode_high"].run),
        ("diode V_D,min at 0.3 mA", _v(results["diode_low"].value), results["diode_low"].run),
        ("β,min at 0.6 mA", f"{results['beta'].value:.0f}", results["beta"].run),
    ], "Extremes used below"))
    offset = max(figures[f"vbe_vce03_{tag}"] - figures[f"vbe_diode_{tag}"]
                 for figures in table.values() for tag in DENSITIES)
    add("The model card of npn13G2 gives 0.4 V to 2.0 V as its fitted V_CE range, so the figures at "
        "V_CE = 0.3 V rely on the model outside that range. They lie at most "
        f"{_mv(offset)} above the diode-connected figures, so the device is not saturated there.\n")

    if "hand" in results:
        hand = results["hand"]
        add("Hand check\n~~~~~~~~~~\n")
        add(f"The diode-connected V_BE at {HAND_POINT['current'] * 1e3:g} mA, hbt_{HAND_POINT['corner']} and "
            f"{HAND_POINT['temp']:g} °C is recomputed from the model card in sg13g2_hbt_mod.lib (IS scaled by "
            "Nx·0.25 and by vbic_is of the corner) as n_F·V_T·ln(I_C·q_b/I_S) plus I_E·RE and I_B·(RBX + RBI). "
            "The junction temperature includes the self-heating rise RTH·I·V_BE, I_S follows its XIS and EA "
            "law, and q_b holds the Early term of VER and the high-injection knee of IKF.\n")
        add(_table(("term", "value"), [
            ("I_S at the junction temperature", f"{hand['saturation']:.3e} A"),
            ("self-heating rise", f"{hand['rise']:.2f} K"),
            ("Early factor q_1", f"{hand['early']:.3f}"),
            ("intrinsic V_BE", _v(hand["intrinsic"])),
            ("RE and RB drops", _mv(hand["ohmic"])),
            ("hand V_BE", f"{hand['vbe']:.4f} V"),
            (f"simulated {HAND_POINT['figure']}", f"{hand['simulated']:.4f} V"),
            ("difference", _mv(hand["difference"])),
        ]))
        add(f"The two must agree within {HAND_TOLERANCE * 1e3:g} mV. A factor of 2 in current moves V_BE by "
            f"n_F·V_T·ln 2, about 18 mV at 27 °C, and a reversed sign on the ohmic drops moves it by twice "
            f"{_mv(hand['ohmic'])}, so either fault lands well outside the tolerance, while the terms left out "
            "of the hand calculation (depletion-charge smoothing, base-current temperature law) stay near "
            "1 mV.\n")

    add("Supply\n------\n")
    add("The stacked latch takes its data inputs at E-level and its clock one V_BE lower, so with its inputs "
        "high the tail sits at VCC − 3 V_BE. The source under it needs V_RE plus its own V_CE,min, which is "
        "the current source's drop V_CS. The mirror-controlled latch needs one V_BE less:\n")
    add("    V_EE,min = 3 V_BE + V_CS (stacked latch),  V_EE,min = 2 V_BE + V_CS (mirror latch),  "
        "V_CS = V_RE + V_CE,min\n")
    add(f"with V_BE,max = {_v(unit.value)} ({unit.run}) and V_RE at its upper spread, {_v(drop_high)}:\n")
    add(_table(("latch", "arithmetic", "V_EE,min", "V_S at −5%", "margin"), [
        ("stacked", f"3 × {unit.value:.3f} + {design.vce_min:g} + {drop_high:.3f}", _v(results["vee_stacked"]),
         _v(design.supply_min), _mv(design.supply_min - results["vee_stacked"])),
        ("mirror", f"2 × {unit.value:.3f} + {design.vce_min:g} + {drop_high:.3f}", _v(results["vee_mirror"]),
         _v(design.supply_min), _mv(design.supply_min - results["vee_mirror"])),
    ]))
    add(f"The supply also has an upper end, because the stacked tail's source must stay under "
        f"{design.bvceo:g} V at +5%, 125 °C and the best HBT corner. The two ends give the window "
        f"{supply_low:.3f} V ≤ V_S ≤ {supply_high:.3f} V, and V_S = {design.supply:g} V lies inside it.\n")
    add("The stacked latch is the ECL D flip-flop of Digital Integrated Circuits, lecture 20 (slide time "
        "24:31). Lecture 21 derives the same two forms with V_BE = 0.9 V, V_CE = 0.5 V, a 0.2 V resistor "
        "drop and a 500 mV swing, and reaches 3.4 V for the stacked latch and 2 V for current mirror control "
        "logic (Digital Integrated Circuits, lecture 21, slide times 00:23:25, 00:29:19 and 00:41:11). Those "
        "numbers are quoted as context only.\n")

    add("Source headroom\n~~~~~~~~~~~~~~~\n")
    add("A source whose cell puts k V_BE between VCC and its collector gets 3 − k diode-connected npn13G2 in "
        "series with its collector, so it sits in the stacked tail's V_CE window. The least V_CE is taken at "
        "−5% with V_BE,max and the greatest at +5% with V_BE,min, with V_RE at the matching end of its "
        "spread.\n")
    add(_table(("source", "k", "diodes", "least V_CE", "greatest V_CE", "used"), [
        (kind["label"], kind["levels"], kind["diodes"], _v(kind["least"]), _v(kind["greatest"]),
         "yes" if kind["used"] else "no") for kind in results["kinds"]
    ], f"Source V_CE, limits {design.vce_min:g} V and {design.bvceo:g} V"))
    add("A follower's output swings by ΔV, and its source would follow it. With two diodes the source "
        "saturates with the output low at the cold end, and with one it passes 1.4 V with the output high at "
        "the hot end, so followers use no npn13G2 source.\n")

    add("Swing\n-----\n")
    add("In the stacked latch the conducting upper device has V_CE = 2 V_BE − ΔV and the output follower in "
        f"its low state V_CE = V_BE + ΔV. Both must stay under NPN13G2_BVCEO, {design.bvceo:g} V minimum "
        "(SG13G2 Process Specification, section 3.1), which gives\n")
    add("    2 V_BE,max − 1.4 V ≤ ΔV ≤ 1.4 V − V_BE,max\n")
    add(_table(("density", "V_BE,max", "least ΔV", "greatest ΔV", "run"), [
        (f"{DENSITIES[tag] * 1e3:g} mA per Nx", _v(high[tag].value), _v(results["windows"][tag][0]),
         _v(results["windows"][tag][1]), high[tag].run) for tag in DENSITIES
    ], "ΔV window"))
    reference = results["windows"]["600u"]
    fits = reference[0] <= spread[0] and spread[1] <= reference[1]
    add(f"The upper pairs and the output followers of the stacked latch run at "
        f"{DENSITIES[design.window_density] * 1e3:g} mA per Nx (Nx = 2 at I0), so the window at that density "
        f"applies, {window[0] * 1e3:.1f} mV to {window[1] * 1e3:.1f} mV. It holds only while every device in "
        "that path runs at no more than 0.3 mA per Nx. ΔV sits near the centre of the window. The 0.6 mA row "
        f"is kept for reference, and the spread below {'would' if fits else 'would not'} fit in it.\n")
    add(_table(("end", "ΔV", "window edge", "margin"), [
        ("least", _v(spread[0]), _v(window[0]), _mv(spread[0] - window[0])),
        ("nominal", _v(design.swing), "", ""),
        ("greatest", _v(spread[1]), _v(window[1]), _mv(window[1] - spread[1])),
    ], f"Swing spread, ΔV = {design.swing * 1e3:g} mV"))

    add("Bias\n----\n")
    add("fc_bias_1 sets V_B as a voltage, so V_RE of a unit source holds only as well as the cell holds it. "
        "Its own spread over supply, temperature and corner is measured with a full section of "
        f"{design.sources_per_line} unit sources on its VB line, whose collectors are held at 1.1 V. The "
        "bias runs cover hbt and res at typ, wcs and bcs, −40 °C, 27 °C and 125 °C, and "
        f"V_S = {design.supply_min:.4g} V and {design.supply_max:.4g} V. I_PD is V_B over RPD "
        f"({design.pulldown_resistor:.0f} Ω at res_typ and 27 °C), scaled by rsh_rppd of the corner and by "
        "the rppd temperature law.\n")
    rows = []
    for (corner, temp, supply), figures in results["runs"].items():
        rows.append((f"hbt/res_{corner}", f"{temp:g}", f"{supply:g}", f"{figures['vb']:.4f}",
                     f"{figures['vre']:.4f}", f"{figures['iunit_ma']:.4f}", f"{figures['icc_ma']:.3f}",
                     f"{pulldown_current(design, figures['vb'], corner, temp, results.get('sheets')) * 1e3:.3f}"))
    add(_table(("corner", "°C", "V_S", "V_B", "V_RE", "unit mA", "I_CC mA", "I_PD mA"), rows,
               "Bias runs, volts unless marked"))
    add(_table(("figure", "value", "share of V_RE", "run"), [
        ("least V_RE", f"{bias['lowest'].value:.4f} V", f"−{_pct(bias['low'])}", bias["lowest"].run),
        ("greatest V_RE", f"{bias['highest'].value:.4f} V", f"+{_pct(bias['high'])}", bias["highest"].run),
    ], f"Bias share ε_bias against V_RE = {design.emitter_drop:g} V"))

    add("Tail error\n----------\n")
    add("A far tail differs from its nominal current by\n")
    add("    ΔI/I = (ΔV_EE + ΔV_VB)/V_RE + ΔV_H/V_RE + 1/(β + 1) + ε_bias\n")
    add("where ΔV_H is the V_BE shift of the beta helper QH of fc_bias_1 with the load on the line and "
        "ε_bias the measured bias share. Because ε_bias is measured with the full section on the line, it "
        "already holds the helper's shift at full load. A section with a single source therefore sits higher "
        "by\n")
    add("    ΔV_H = V_T·ln((I_PD + N·I_B)/(I_PD + I_B)),  I_B = I_unit/β\n")
    add(f"and ΔV_H enters on the high side only. The helper figure is the largest over the bias runs, with "
        f"β the lower of beta_vce03_600u and beta_vce14_600u at the same HBT corner and temperature and "
        f"N = {design.sources_per_line}. The worst point is {helper['point'].run}, with "
        f"I_B = {helper['base'] * 1e6:.2f} µA (β = {helper['beta']:.0f}) and "
        f"I_PD = {helper['pulldown'] * 1e3:.3f} mA. The own base current uses β,min = "
        f"{results['beta'].value:.0f} ({results['beta'].run}).\n")
    add(_table(("share", "value", "note"), [
        ("rail drop (ΔV_EE + ΔV_VB)/V_RE", f"−{_pct(budget['rail'])}",
         f"allowance, {_mv(budget['rail'] * design.emitter_drop)} of VEE and VB drop"),
        ("own base current 1/(β + 1)", f"−{_pct(budget['own'])}", "I_C = I_E·β/(β + 1)"),
        ("bias cell ε_bias, low", f"−{_pct(budget['bias_low'])}", bias["lowest"].run),
        ("bias cell ε_bias, high", f"+{_pct(budget['bias_high'])}", bias["highest"].run),
        ("helper shift ΔV_H/V_RE", f"+{_pct(budget['helper'])}",
         f"ΔV_H = {_mv(budget['helper_shift'])}, one source against {design.sources_per_line}"),
        ("total", f"−{_pct(budget['low'])} / +{_pct(budget['high'])}", ""),
    ], "Tail-error budget"))
    if "load" in results:
        load = results["load"]
        add("The helper formula is checked against benches/fc_bias_1_load.sp, which loads one fc_bias_1 with one "
            f"unit source and another with {design.sources_per_line} and reports the fall of V_RE together with "
            "the base current of one unit source (ib_ua) and V_B of the loaded cell over RPD (ipd_ma). The hand "
            "figure uses those two and V_T at the run's temperature. It leaves out the ohmic drop and the "
            "self-heating of QH, which act in opposite directions.\n")
        add(_table(("figure", "value", "run"), [
            ("I_B", f"{load['figures']['ib_ua']:.3f} µA", load["run"]),
            ("I_PD", f"{load['figures']['ipd_ma']:.4f} mA", load["run"]),
            ("hand ΔV_H/V_RE", f"{load['hand'] * 100:.3f}%", "arithmetic on the two above"),
            ("load_shift_pct", f"{load['figures']['load_shift_pct']:.3f}%", load["run"]),
            ("hand against bench", f"{load['ratio']:.3f}", f"limit {1 - LOAD_TOLERANCE:g} to {1 + LOAD_TOLERANCE:g}"),
        ], "Helper shift, one source against a full section"))
    add("The (N + 1)/β term of a mirror-type reference does not appear, because fc_bias_1 sets V_B as a "
        "voltage.\n")

    add("Current density\n---------------\n")
    if "current" in results:
        smallest, largest = results["current"]
        units = bias_points(results["runs"], "iunit_ma")
        unit_low = min(units, key=lambda point: point.value)
        unit_high = max(units, key=lambda point: point.value)
        add(f"The unit tail is V_RE/R_E, so it follows the rppd corner (rsh_rppd in cornerRES.lib) and the "
            f"rppd temperature coefficients TC1NRPPD = {RPPD_TC1 * 1e6:g} ppm/K and TC2NRPPD = "
            f"{RPPD_TC2 * 1e6:g} ppm/K² (SG13G2 Process Specification, section 2.8). With the tail-error budget "
            f"it lies between {smallest * 1e3:.3f} mA and {largest * 1e3:.3f} mA on Nx = 1, against the "
            f"project's limit of {design.current_limit * 1e3:g} mA per Nx for V_CE below 2 V. The bias runs "
            f"measure it directly between {unit_low.value:.3f} mA ({unit_low.run}) and {unit_high.value:.3f} mA "
            f"({unit_high.run}).\n")
    add("The Process Specification lists NPN13G2_ICMAX as 3.5 mA for one emitter (section 3.1) and the model "
        "card states a valid range of I_C below 3 mA per Nx and V_CE from 0.4 V to 2.0 V. The project's "
        "1.5 mA per Nx stays under both.\n")

    add("Breakdown\n---------\n")
    add(_table(("check", "value", "limit", "result"), [
        (name, _quantity(value, unit_name), f"{'≤' if sense == '<=' else '≥'} {_quantity(limit, unit_name)}",
         "pass" if ok else "FAIL")
        for name, value, limit, sense, unit_name, ok in results["checks"]
    ], "Checks"))
    add("The emitters of a pair sit one V_BE of the conducting device below its high input, and the base of "
        "the off device lies ΔV lower, so the off device is forward-biased by V_BE − ΔV and its reverse V_BE "
        "is ΔV − V_BE, a negative figure. It is largest with the greatest ΔV and the least V_BE "
        f"({_v(low['300u'].value)}, {low['300u'].run}) and stays far from NPN13G2_BVEBO = {design.bvebo:g} V. "
        f"The off upper device of the stacked latch sees a V_CB of V_BE + ΔV against NPN13G2_BVCBO = "
        f"{design.bvcbo:g} V.\n")

    add("Mismatch\n--------\n")
    add(f"cornerHBT.lib carries the sections {', '.join(mismatch['sections'])}, which include "
        f"sg13g2_hbt_mod_mismatch.lib. There the npn13G2 subcircuit places its transistor as "
        f"``{mismatch['instance']}`` with qarea = {mismatch['area']}. With mm_ok = 1, the subcircuit's "
        f"default, every npn13G2 instance draws one Gaussian area factor with a "
        f"{mismatch['area_sigma'] * 100:g}% one-sigma spread. The expression "
        f"{'contains' if mismatch['scales_with_nx'] else 'does not contain'} Nx, so "
        f"{'the spread scales with Nx' if mismatch['scales_with_nx'] else 'the spread is the same for every Nx and only parallel instances average it'}. "
        "The area factor scales the ohmic and high-injection terms of the device as well as I_S, so one "
        "instance moves its V_BE by the area spread times n_F·V_T plus the RE and RB drops, which at 0.6 mA "
        "is well above V_T·ln 1.1.\n")
    add("cornerRES.lib's sections res_typ_mismatch, res_bcs_mismatch and res_wcs_mismatch include "
        "resistors_mod_mismatch.lib, whose rppd subcircuit draws Gaussian deviations of the sheet resistance, "
        "the width and the length. For one rppd of width w and length l in µm the study takes\n")
    add("    σ_R/R = (R_body/R)·√(smm_rsh²/(w·l) + (smm_w/w)²/l + (smm_l/l)²/w)\n")
    if "sampled" in results and "ratio_hand" in results["sampled"]:
        terms = results["rppd"]
        add(f"with smm_rsh = {terms['smm_rsh']:g}%, smm_w = smm_l = {terms['smm_w']:g} µm from the kit, where "
            "R_body/R leaves out the contact resistance rzspec/w at each end, which carries no spread.\n")
    sampled_figures = results.get("sampled")
    if sampled_figures:
        run = (f"mismatch, hbt/res_typ_mismatch, {SAMPLED_POINT['temp']:g} °C, seeds 1 to "
               f"{sampled_figures['vbe']['count']}")
        add("benches/mismatch.sp runs one diode-connected npn13G2 at 0.6 mA and the ratio R_L/R_E of two rppd "
            "pairs, 750 Ω over 667 Ω at 1 µm and 2 µm width, over the seeds named below. The hand figures are "
            "the formula above and the area spread times n_F·V_T plus the ohmic drops of the hand V_BE.\n")
        rows = [("V_BE at 0.6 mA, Nx = 1", _mv(sampled_figures.get("vbe_hand", float("nan"))),
                 _mv(sampled_figures["vbe"]["sigma"]), run)]
        for name, pair in RATIO_PAIRS.items():
            measured = sampled_figures["ratios"][name]
            rows.append((f"R_L/R_E at {pair[0][0]:g} µm", _pct(sampled_figures.get("ratio_hand", {}).get(name, float("nan"))),
                         _pct(measured["sigma"] / measured["mean"]), run))
        add(_table(("figure", "hand σ", "sampled σ", "run"), rows, "One-sigma spread of a device and a ratio"))
        add("The project applies no spread of its own on top of the kit's sections. The latch cells draw R_L "
            "and R_E at least 2 µm wide, so the ratio term of their swing is the 2 µm row.\n")

        bias_run = (f"bias, hbt/res_typ_mismatch, {SAMPLED_POINT['temp']:g} °C, {design.supply:g} V, seeds 1 to "
                    f"{sampled_figures['bias']['count']}")
        bias_spread = sampled_figures["bias"]
        add("Bias under mismatch\n~~~~~~~~~~~~~~~~~~~\n")
        add("The bias runs are repeated on the extracted netlist of fc_bias_1 with every model's mismatch section, "
            f"so each sample carries the spread of every device of the cell and of the {design.sources_per_line} "
            "unit sources. V_RE is that of one unit source, so it holds the V_BE spread of that source too. The "
            "specification judges the mean plus and minus 3σ (bias_vre_sampled).\n")
        add(_table(("figure", "value", "limit", "run"), [
            ("mean V_RE", f"{bias_spread['mean']:.4f} V", "", bias_run),
            ("σ of V_RE", _mv(bias_spread["sigma"]), "", bias_run),
            ("mean − 3σ", f"{bias_spread['low']:.4f} V", f"≥ {design.vre_sampled_min:g} V", bias_run),
            ("mean + 3σ", f"{bias_spread['high']:.4f} V", f"≤ {design.vre_sampled_max:g} V", bias_run),
        ], "V_RE of a unit source under mismatch"))
        ends = sampled_figures.get("ends", {})
        if ends:
            add("The V_RE spread grows with temperature, so the corner ends of the swing take the sampled spread "
                "at the grid points where the bias runs give the least and the greatest V_RE, with the same seeds. "
                "The latch rows sampled at the corner ends in the locked specification lie at other points (wcs, "
                "−40 °C, 3.515 V and bcs, 125 °C, 3.885 V), which is listed as an open item.\n")
            rows = []
            for end in ("low", "high"):
                entry = ends[end]
                pick = entry["pick"]
                run = (f"bias, hbt/res_{pick.corner}_mismatch, {pick.temp:g} °C, {pick.supply:g} V, seeds 1 to "
                       f"{entry['total']}")
                rows.append(("least" if end == "low" else "greatest", f"{pick.value:.4f} V",
                             f"{entry['mean']:.4f} V", _mv(entry["sigma"]), f"{entry['count']} of {entry['total']}", _pct(entry["share"]),
                             _v(entry["swing"]), run))
            add(_table(("end", "nominal V_RE", "mean V_RE", "σ", "solved", "swing σ", "ΔV ∓ 3σ", "run"), rows,
                       "Corner ends of V_RE under mismatch"))
            add("The swing σ holds the sampled V_RE share and the rppd ratio term at 2 µm. ΔV ∓ 3σ starts from the "
                "swing spread of the corner runs above and is judged against the window in the checks. A sample that "
                "ngspice cannot solve is counted there and left out of the spread. The latches add the spread of "
                "their own pairs and, in the mirror latch, of the D1 and T1 split, which their sampled rows carry.\n")
    else:
        add("No sampled run was made for this page.\n")

    add("Device stress\n-------------\n")
    added = ""
    if results.get("unprinted"):
        names = list(results["unprinted"])
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        added = (f" benches/fc_bias_1.sp computes {listed} without printing {'it' if len(names) == 1 else 'them'}, "
                 "so the study's copy of the deck adds an echo line for each.")
    add(f"The bias runs also give V_CE and the collector current per Nx of every device of fc_bias_1, and "
        f"each is judged over all {len(results['runs'])} runs. A conducting device must keep V_CE between "
        f"{design.vce_min:g} V and {design.bvceo:g} V and carry at most {design.current_limit * 1e3:g} mA per "
        "Nx." + added + "\n")
    rows = []
    for row in results["stress"]:
        passed = (row["least"].value >= design.vce_min and row["greatest"].value <= design.bvceo
                  and row["current"].value <= design.current_limit)
        count, nx = results.get("sizes", {}).get(row["device"], ("", ""))
        rows.append((row["device"].upper(), f"{count} × {nx}" if count else "",
                     _v(row["least"].value), row["least"].run,
                     _v(row["greatest"].value), row["greatest"].run,
                     f"{row['current'].value * 1e3:.3f} mA", row["current"].run,
                     "pass" if passed else "FAIL"))
    add(_table(("device", "instances × Nx", "least V_CE", "run", "greatest V_CE", "run", "I_C per Nx", "run", "result"),
               rows, "fc_bias_1 device stress"))
    add("Every device of fc_bias_1 conducts at its operating point, so the cell has no off-state V_CB row.\n")
    return "\n".join(out)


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
    results = study(table, runs, design, sheets, hand, load_run(runner, design), sampled_runs)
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
