import shutil

import numpy
import pytest

from followerclock import spice
from followerclock.study import npn
from followerclock.study.design import KELVIN, StudyError


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    build = tmp_path_factory.mktemp("vbe")
    return {temp: spice.run(npn.BENCH, spice.Corner(hbt="typ", temp=temp), expect=npn.FIGURES, build=build)
            for temp in (-40.0, 27.0, 125.0)}


@pytest.fixture(scope="module")
def card():
    return npn.model_card(nx=1, corner="typ")


# extraction

def test_bias_modes_order_by_self_heating(typical):
    for figures in typical.values():
        for tag in npn.DENSITIES:
            assert figures[f"vbe_vce03_{tag}"] > figures[f"vbe_diode_{tag}"] > figures[f"vbe_vce14_{tag}"]


def test_density_and_temperature_order(typical):
    for figures in typical.values():
        for mode in npn.MODES:
            assert figures[f"vbe_{mode}_600u"] - figures[f"vbe_{mode}_300u"] > 0.015
    assert typical[-40.0]["vbe_diode_600u"] > typical[27.0]["vbe_diode_600u"] > typical[125.0]["vbe_diode_600u"]


def test_quoted_diode_figures_reproduce(typical):
    assert typical[-40.0]["vbe_diode_600u"] == pytest.approx(0.905, abs=1e-3)
    assert typical[27.0]["vbe_diode_600u"] == pytest.approx(0.852, abs=1e-3)
    assert typical[125.0]["vbe_diode_600u"] == pytest.approx(0.769, abs=1e-3)
    assert typical[27.0]["vbe_diode_300u"] == pytest.approx(0.825, abs=1e-3)


def test_beta_lies_in_the_kit_range_at_27c(typical):
    assert 300 < typical[27.0]["beta_vce03_600u"] < 1200


# hand calculation

def test_hand_calculation_matches_simulation(typical, card):
    hand = npn.hand_vbe(npn.HAND_POINT["current"], card, npn.HAND_POINT["temp"])
    simulated = typical[27.0][npn.HAND_POINT["figure"]]
    assert abs(npn.compare_hand(hand["vbe"], simulated)) <= npn.HAND_TOLERANCE


def test_hand_check_catches_doubled_current(typical, card):
    hand = npn.hand_vbe(2 * npn.HAND_POINT["current"], card, npn.HAND_POINT["temp"])
    with pytest.raises(StudyError, match="differ by"):
        npn.compare_hand(hand["vbe"], typical[27.0][npn.HAND_POINT["figure"]])


def test_hand_check_catches_swapped_ohmic_sign(typical, card):
    hand = npn.hand_vbe(npn.HAND_POINT["current"], card, npn.HAND_POINT["temp"])
    swapped = hand["intrinsic"] - hand["ohmic"]
    with pytest.raises(StudyError, match="differ by"):
        npn.compare_hand(swapped, typical[27.0][npn.HAND_POINT["figure"]])


def test_hand_result_is_settled(card):
    current, temp = npn.HAND_POINT["current"], npn.HAND_POINT["temp"]
    hand = npn.hand_vbe(current, card, temp)
    again = npn.hand_step(current, card, temp, hand["intrinsic"], hand["device"])
    assert abs(again["vbe"] - hand["vbe"]) < npn.HAND_SETTLED_V
    assert abs(again["device"] - hand["device"]) < npn.HAND_SETTLED_K


def test_hand_step_from_a_cold_start_is_not_settled(card):
    current, temp = npn.HAND_POINT["current"], npn.HAND_POINT["temp"]
    first = npn.hand_step(current, card, temp, 0.8, temp + KELVIN)
    second = npn.hand_step(current, card, temp, first["intrinsic"], first["device"])
    assert abs(second["vbe"] - first["vbe"]) > 1e3 * npn.HAND_SETTLED_V


def _charge_by_integration(voltage, potential, grading, knee, steps=200001):
    # depletion capacitance over its zero-bias value, with the linear extension above the knee
    volts = numpy.linspace(0.0, voltage, steps)
    below = (1 - numpy.minimum(volts, knee * potential) / potential) ** (-grading)
    above = (1 - knee) ** (-grading) * (1 + grading * (volts - knee * potential) / (potential * (1 - knee)))
    capacitance = numpy.where(volts < knee * potential, below, above)
    return float(numpy.trapezoid(capacitance, volts))


@pytest.mark.parametrize("voltage", [0.3, 0.6, 0.80, 0.8347])
def test_depletion_charge_on_both_sides_of_the_knee(card, voltage):
    potential, grading, knee = card["pe"], card["me"], card["fc"]
    expected = _charge_by_integration(voltage, potential, grading, knee)
    assert npn._depletion(voltage, potential, grading, knee) == pytest.approx(expected, rel=1e-6)


def test_depletion_charge_is_smooth_at_the_knee(card):
    potential, grading, knee = card["pe"], card["me"], card["fc"]
    point, step = knee * potential, 1e-7
    below = npn._depletion(point - step, potential, grading, knee)
    above = npn._depletion(point + step, potential, grading, knee)
    assert above - below == pytest.approx(2 * step * (1 - knee) ** (-grading), rel=1e-4)


def test_depletion_charge_known_value():
    # 0.5 V on a 1 V junction with grading 0.5: 2 * (1 - sqrt(0.5))
    assert npn._depletion(0.5, 1.0, 0.5, 0.9) == pytest.approx(0.585786, abs=1e-6)


def test_compare_hand_limit_both_sides():
    tolerance = npn.HAND_TOLERANCE
    assert npn.compare_hand(0.85 + 0.999 * tolerance, 0.85) > 0
    assert npn.compare_hand(0.85 - 0.999 * tolerance, 0.85) < 0
    for sign in (1, -1):
        with pytest.raises(StudyError):
            npn.compare_hand(0.85 + sign * 1.001 * tolerance, 0.85)


def test_model_card_scales_with_nx_and_corner(card):
    assert card["is"] == pytest.approx(4.81e-17 * 0.25)
    assert npn.model_card(nx=2, corner="typ")["is"] == pytest.approx(2 * card["is"])
    assert npn.model_card(nx=1, corner="wcs")["is"] == pytest.approx(0.74 * card["is"])
    assert npn.model_card(nx=1, corner="bcs")["re"] == pytest.approx(0.73 * card["re"])


def _copy_models(tmp_path):
    models = tmp_path / spice.KIT / "libs.tech" / "ngspice" / "models"
    shutil.copytree(spice.models_dir(), models)
    return models


def test_missing_model_card_fails(tmp_path):
    models = _copy_models(tmp_path)
    (models / "sg13g2_hbt_mod.lib").unlink()
    with pytest.raises(StudyError, match="model file missing"):
        npn.model_card(pdk_root=tmp_path)


def test_garbled_model_card_fails(tmp_path):
    models = _copy_models(tmp_path)
    path = models / "sg13g2_hbt_mod.lib"
    text = path.read_text(errors="replace")
    path.write_text(text.replace("+ is = '4.81E-17*(Nx*0.25)*vbic_is'", "+ is = '4.81E-17*(Nx*0.25)*vbic_iss'", 1))
    with pytest.raises(StudyError, match="unknown name vbic_iss"):
        npn.model_card(pdk_root=tmp_path)
