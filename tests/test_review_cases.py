from pathlib import Path

import pytest

from followerclock import spice

CASES = Path(__file__).parent / "cases"
BIAS_WINDOW = (0.384, 0.416)


def vre(temp, vdd, tmp_path):
    corner = spice.Corner(hbt="typ", res="typ", temp=temp, vdd=vdd)
    return spice.run(CASES / "bias_resistor_fed.sp", corner, expect=("vre",), tag=f"t{temp}-v{vdd}", build=tmp_path)["vre"]


def test_resistor_fed_bias_of_the_first_plan_leaves_the_bias_window(tmp_path):
    # second review, case 1: the swing follows V_S - 2 V_BE when the reference is fed from VCC
    cold_low = vre(-40, 3.515, tmp_path)
    hot_high = vre(125, 3.885, tmp_path)
    assert cold_low < BIAS_WINDOW[0]
    assert hot_high > BIAS_WINDOW[1]
    assert (hot_high - cold_low) / 0.4 == pytest.approx(0.31, abs=0.03)
