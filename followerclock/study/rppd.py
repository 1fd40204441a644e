import math
import re

from followerclock import spice
from followerclock.study.design import KELVIN, StudyError

# rppd temperature law from the process specification (TC1NRPPD, TC2NRPPD, T0 = 300 K)
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_T0 = 300.0 - KELVIN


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


def resistor_value(width, length, terms, sheet):
    # rppd body over its effective width, and the contact resistance at both ends
    return sheet * length / (width + terms["xw"] * 1e6) + 2 * terms["rzspec"] / (width * 1e-6)


# mismatch terms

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
