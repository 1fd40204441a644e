import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from followerclock import rules

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
DECKS = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
MANUAL = KIT / "libs.doc" / "doc" / "SG13G2_os_layout_rules.pdf"


@pytest.fixture(scope="module")
def deck_values():
    path = DECKS / "sg13g2_tech_default.json"
    assert path.exists(), f"{path} is missing"
    return json.loads(path.read_text())["drc_rules"]


@pytest.fixture(scope="module")
def deck_layers():
    path = DECKS / "layers_def.drc"
    assert path.exists(), f"{path} is missing"
    found = {}
    for name, layer, datatype in re.findall(r"^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)",
                                            path.read_text(), re.MULTILINE):
        found[name] = (int(layer), int(datatype))
    return found


@pytest.fixture(scope="module")
def manual_values():
    pdftotext = shutil.which("pdftotext")
    assert pdftotext, "pdftotext is not installed (Debian package poppler-utils)"
    assert MANUAL.exists(), f"{MANUAL} is missing"
    text = subprocess.run([pdftotext, "-layout", str(MANUAL), "-"], capture_output=True, text=True,
                          check=True, timeout=120).stdout
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z0-9]+\.[A-Za-z0-9]+)\s+\S.*?\s(\d+\.\d+)\s*$", text, re.MULTILINE):
        found.setdefault(name, float(value))
    return found


def deck_name(name):
    return name.replace(".", "_")


def test_every_rule_matches_the_manual(manual_values):
    wrong = {name: (value, manual_values.get(name)) for name, value in rules.RULES.items()
             if manual_values.get(name) is None or abs(manual_values[name] - value) > 1e-9}
    assert not wrong, f"rule table differs from the layout rules manual: {wrong}"


# the deck's value table lacks these; the maximal deck writes the npn ones inline
NOT_IN_DECK_TABLE = {"Mn.c1", "npnG2.c", "npnG2.d", "npnG2.e", "npn13G2.a"}


def test_rules_match_the_drc_deck(deck_values):
    for name, value in rules.RULES.items():
        if name in NOT_IN_DECK_TABLE:
            assert deck_name(name) not in deck_values, f"{name} is now in the deck table"
            continue
        assert deck_name(name) in deck_values, f"{name} is not in the deck table"
        assert deck_values[deck_name(name)] == pytest.approx(value, abs=1e-9), name


def test_npn_rules_match_the_maximal_deck():
    text = (DECKS / "sg13g2_maximal.drc").read_text()
    assert '"npnG2.c", "pSD enclosure of Activ inside NPN Substrate-Tie = 0.20"' in text
    assert f"subst_tie_trans, {rules.RULES['npnG2.d']}.um" in text
    assert f"Cont.ext_separation(subst_tie_trans, {rules.RULES['npnG2.e']}.um)" in text


def test_array_limits_match_the_deck(deck_values):
    for name, count in rules.ARRAY_LIMITS.items():
        assert deck_values[deck_name(name) + "_nr"] == count, name


@pytest.fixture(scope="module")
def kit_layer_names():
    path = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert path.exists(), f"{path} is missing"
    found = {}
    for name, layer, datatype in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", path.read_text()):
        found[name] = (int(layer), int(datatype))
    assert found, f"{path} names no layer"
    return found


# the deck reads no boundary purpose, so the kit's layer properties name it
NOT_IN_DECK_LAYERS = {"prBoundary.boundary"}


def test_layers_match_the_deck(deck_layers, kit_layer_names):
    for name, number in rules.LAYERS.items():
        if name in NOT_IN_DECK_LAYERS:
            assert kit_layer_names.get(name) == number, f"{name} is {kit_layer_names.get(name)} in sg13g2.lyp"
            continue
        base, _, purpose = name.partition(".")
        key = f"{base.lower()}_{purpose.lower() or 'drw'}"
        assert deck_layers.get(key) == number, f"{name} is {deck_layers.get(key)} in layers_def.drc"


def test_grid_matches_the_deck(deck_values):
    assert deck_values["grid"] == rules.GRID


# areas in um2, which no grid applies to
AREAS = {"Mn.d"}


def test_values_lie_on_the_grid():
    values = [value for name, value in rules.RULES.items() if name not in AREAS] + list(rules.PCELL.values())
    for key, value in rules.NPN13G2.items():
        if isinstance(value, tuple):
            values += [v for item in value for v in (item if isinstance(item, tuple) else (item,))]
        else:
            values.append(value)
    for value in values:
        assert abs(rules.snap(value) - value) < 1e-9, value


def test_lookup_and_snap():
    assert rules.rule("M1.a") == 0.16
    assert rules.layer("TopMetal1") == (126, 0)
    assert rules.snap(0.1234) == 0.125
    assert rules.snap(-1.977) == -1.975
    with pytest.raises(KeyError):
        rules.rule("nokit.a")
