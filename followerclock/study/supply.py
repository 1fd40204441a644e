from followerclock.study.design import TEMPS
from followerclock.study.npn import DENSITIES
from followerclock.study.page import volts
from followerclock.study.rppd import RPPD_TC1, RPPD_TC2, rppd_factor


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


# tail error

def tail_budget(design, beta, bias, helper):
    rail = design.rail_share
    own = 1 / (beta + 1)
    share = helper["shift"] / design.emitter_drop
    return dict(rail=rail, own=own, helper=share, helper_shift=helper["shift"],
                bias_low=bias["low"], bias_high=bias["high"],
                low=rail + own + bias["low"], high=bias["high"] + share)


def swing_spread(design, budget):
    return design.swing * (1 - budget["low"]), design.swing * (1 + budget["high"])


def current_extremes(design, sheets):
    typical = sheets["res_typ"]
    factors = [sheets[name] / typical * rppd_factor(temp)
               for name in ("res_bcs", "res_wcs") for temp in (TEMPS[0], TEMPS[-1])]
    return design.tail / max(factors), design.tail / min(factors)


# supply, swing and source headroom

def study(design, picks, bias, helper, sheets=None):
    high, low = picks["high"], picks["low"]
    unit = high["600u"]
    windows = {tag: swing_window(high[tag].value, high[tag].value, design.bvceo) for tag in DENSITIES}
    window = windows[design.window_density]
    budget = tail_budget(design, picks["beta"].value, bias, helper)
    spread = swing_spread(design, budget)

    drop_high = design.emitter_drop * (1 + budget["high"])
    drop_low = design.emitter_drop * (1 - budget["low"])
    figures = dict(windows=windows, budget=budget, spread=spread, drops=(drop_low, drop_high),
                   vee_stacked=vee_min_stacked(unit.value, design.vce_min, drop_high),
                   vee_mirror=vee_min_mirror(unit.value, design.vce_min, drop_high),
                   supply_window=supply_window(design, unit.value, low["300u"].value, drop_high, drop_low))

    coldest = unit.value
    hottest = low["300u"].value
    diode_cold = picks["diode_high"].value
    diode_hot = picks["diode_low"].value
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
    figures["kinds"] = kinds

    if sheets is not None:
        smallest, largest = current_extremes(design, sheets)
        figures["current"] = (smallest * (1 - budget["low"]), largest * (1 + budget["high"]))

    checks = [
        ("V_EE,min of the stacked latch at −5%", figures["vee_stacked"], design.supply_min, "<=", "V"),
        ("V_EE,min of the mirror latch at −5%", figures["vee_mirror"], design.supply_min, "<=", "V"),
        ("least ΔV against the window", spread[0], window[0], ">=", "V"),
        ("greatest ΔV against the window", spread[1], window[1], "<=", "V"),
        ("reverse V_BE of an off pair device", reverse_vbe(spread[1], low["300u"].value), design.bvebo, "<=", "V"),
        ("V_CB of an off upper device", unit.value + spread[1], design.bvcbo, "<=", "V"),
    ]
    for kind in kinds:
        if kind["used"]:
            checks.append((f"least V_CE, {kind['label']}", kind["least"], design.vce_min, ">=", "V"))
            checks.append((f"greatest V_CE, {kind['label']}", kind["greatest"], design.bvceo, "<=", "V"))
    if "current" in figures:
        checks.append(("unit tail per Nx", figures["current"][1], design.current_limit, "<=", "A"))
    return figures, checks


# page

def context(results):
    design = results["design"]
    high = results["high"]
    spread = results["spread"]
    windows = results["windows"]
    window = windows[design.window_density]
    reference = windows["600u"]
    kind_rows = [(kind["label"], kind["levels"], kind["diodes"], volts(kind["least"]), volts(kind["greatest"]),
                  "yes" if kind["used"] else "no") for kind in results["kinds"]]
    window_rows = [(f"{DENSITIES[tag] * 1e3:g} mA per Nx", volts(high[tag].value), volts(windows[tag][0]),
                    volts(windows[tag][1]), high[tag].run) for tag in DENSITIES]
    return dict(
        supply_window=results["supply_window"],
        window=window,
        window_current=DENSITIES[design.window_density],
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
        budget=results["budget"],
        rail_drop=results["budget"]["rail"] * design.emitter_drop,
        current=results.get("current"),
        rppd_law=dict(tc1=RPPD_TC1, tc2=RPPD_TC2),
    )
