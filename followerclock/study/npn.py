import ast
import math
import operator
import re
from dataclasses import dataclass

from followerclock import spice
from followerclock.study.design import BOLTZMANN, CHARGE, KELVIN, TEMPS, Design, StudyError

BENCH = spice.ROOT / "benches" / "vbe.sp"
BENCHES = dict(vbe=BENCH)

HBT_CORNERS = ("typ", "bcs", "wcs")
DENSITIES = {"300u": 0.3e-3, "600u": 0.6e-3}
MODES = ("diode", "vce03", "vce14")
FIGURES = tuple(f"vbe_{mode}_{tag}" for mode in MODES for tag in DENSITIES) + tuple(
    f"beta_{mode}_{tag}" for mode in ("vce03", "vce14") for tag in DENSITIES) + ("vbe_vce03_800u",)

# hand calculation
HAND_POINT = dict(current=0.6e-3, nx=1, corner="typ", temp=27.0, figure="vbe_diode_600u")
HAND_TOLERANCE = 5e-3
HAND_SETTLED_V = 1e-9
HAND_SETTLED_K = 1e-6


@dataclass(frozen=True)
class Pick:
    value: float
    corner: str
    temp: float
    figure: str

    @property
    def run(self):
        return f"hbt_{self.corner}, {self.temp:g} °C, {self.figure}"


# sweep

def sweep(runner=spice.run, bench=BENCH, corners=HBT_CORNERS, temps=TEMPS, supply=Design.supply):
    table = {}
    for corner in corners:
        for temp in temps:
            point = spice.Corner(hbt=corner, temp=temp, vdd=supply)
            table[(corner, temp)] = runner(bench, point, expect=FIGURES)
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


def extremes(table):
    return dict(high={tag: vbe_max(table, tag) for tag in DENSITIES},
                low={tag: vbe_min(table, tag) for tag in DENSITIES},
                diode_high=diode_max(table, "600u"),
                diode_low=diode_min(table, "300u"),
                beta=beta_min(table, "600u"))


# model card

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


# hand calculation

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


def hand_study(hand, table):
    simulated = table[(HAND_POINT["corner"], HAND_POINT["temp"])][HAND_POINT["figure"]]
    figures = dict(hand, simulated=simulated, difference=hand["vbe"] - simulated)
    return figures, [("hand V_BE against simulation", abs(hand["vbe"] - simulated), HAND_TOLERANCE, "<=", "V")]


# area spread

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


def hand_vbe_sigma(hand, card, area_sigma):
    # a larger area lowers the junction term by n_F·V_T and the ohmic drops in proportion
    junction = card["nf"] * BOLTZMANN * hand["device"] / CHARGE
    return area_sigma * (junction + hand["ohmic"])


# page

def context(results):
    table = results["table"]
    sweep_rows = []
    for corner in HBT_CORNERS:
        for temp in TEMPS:
            figures = table[(corner, temp)]
            sweep_rows.append([f"hbt_{corner}", f"{temp:g}"]
                              + [f"{figures[f'vbe_{mode}_{tag}']:.4f}" for tag in DENSITIES for mode in MODES]
                              + [f"{figures['beta_vce03_600u']:.0f}"])
    offset = max(figures[f"vbe_vce03_{tag}"] - figures[f"vbe_diode_{tag}"]
                 for figures in table.values() for tag in DENSITIES)
    return dict(
        sweep_rows=sweep_rows,
        offset=offset,
        high=results["high"],
        low=results["low"],
        diode_high=results["diode_high"],
        diode_low=results["diode_low"],
        beta=results["beta"],
        hand=results.get("hand"),
        hand_point=HAND_POINT,
        hand_tolerance=HAND_TOLERANCE,
    )
