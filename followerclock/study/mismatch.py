import math
import statistics
from concurrent.futures import ThreadPoolExecutor

from followerclock import spice
from followerclock.study.design import Design, StudyError
from followerclock.study.npn import hand_vbe_sigma
from followerclock.study.page import millivolts, percent
from followerclock.study.rppd import hand_resistor_sigma

MISMATCH_BENCH = spice.ROOT / "benches" / "mismatch.sp"
BENCHES = dict(mismatch=MISMATCH_BENCH)

# sampled runs, seeds 1 to SAMPLES on the kit's mismatch sections
SAMPLES = 200
WORKERS = 2
SAMPLED_POINT = dict(hbt="typ_mismatch", res="typ_mismatch", temp=27.0)
MISMATCH_FIGURES = ("vbe_600u", "ratio_w1", "ratio_w2")
# (w, l) in um of R_L and R_E in benches/mismatch.sp
RATIO_PAIRS = {"ratio_w1": ((1.0, 2.63), (1.0, 2.3)), "ratio_w2": ((2.0, 5.52), (2.0, 4.88))}
SPREAD_TOLERANCE = 0.25


def sampled(runner, deck, expect, point=SAMPLED_POINT, vdd=Design.supply, count=SAMPLES, workers=WORKERS,
            unsolved=False):
    # with unsolved, a sample that ngspice cannot solve stands as None, to be counted, instead of ending the study
    corners = [spice.Corner(hbt=point["hbt"], res=point["res"], temp=point["temp"], vdd=vdd, seed=seed)
               for seed in range(1, count + 1)]

    def one(corner):
        try:
            return runner(deck, corner, expect=expect)
        except spice.SpiceError:
            if not unsolved:
                raise
            return None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, corners))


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


def compare_spread(hand, sampled):
    if not sampled > 0:
        raise StudyError(f"sampled spread {sampled!r} is not positive")
    return hand / sampled - 1


def hand_ratio_sigma(pair, terms, sheet):
    load, emitter = pair
    return math.hypot(hand_resistor_sigma(*load, terms, sheet), hand_resistor_sigma(*emitter, terms, sheet))


# device and ratio spreads

def study(sampled_runs, hand=None):
    figures = sampled_runs["mismatch"]
    spreads = dict(vbe=sample_spread(figures, "vbe_600u"),
                   ratios={name: sample_spread(figures, name) for name in RATIO_PAIRS})
    checks = []
    if hand is not None and "area_sigma" in sampled_runs:
        expected = hand_vbe_sigma(hand, sampled_runs["card"], sampled_runs["area_sigma"])
        spreads["vbe_hand"] = expected
        checks.append(("hand V_BE spread against sampled, |ratio − 1|",
                       abs(compare_spread(expected, spreads["vbe"]["sigma"])), SPREAD_TOLERANCE, "<=", ""))
    if "rppd" in sampled_runs:
        spreads["ratio_hand"] = {}
        for name, pair in RATIO_PAIRS.items():
            expected = hand_ratio_sigma(pair, sampled_runs["rppd"], sampled_runs["sheet"])
            spreads["ratio_hand"][name] = expected
            measured = spreads["ratios"][name]
            checks.append((f"hand rppd ratio spread at {pair[0][0]:g} µm against sampled, |ratio − 1|",
                           abs(compare_spread(expected, measured["sigma"] / measured["mean"])),
                           SPREAD_TOLERANCE, "<=", ""))
    return spreads, checks


# page

def context(results, statement):
    figures = results.get("sampled")
    spread_rows = []
    if figures:
        run = f"mismatch, hbt/res_typ_mismatch, {SAMPLED_POINT['temp']:g} °C, seeds 1 to {figures['vbe']['count']}"
        spread_rows = [("V_BE at 0.6 mA, Nx = 1", millivolts(figures.get("vbe_hand", float("nan"))),
                        millivolts(figures["vbe"]["sigma"]), run)]
        for name, pair in RATIO_PAIRS.items():
            measured = figures["ratios"][name]
            spread_rows.append((f"R_L/R_E at {pair[0][0]:g} µm",
                                percent(figures.get("ratio_hand", {}).get(name, float("nan"))),
                                percent(measured["sigma"] / measured["mean"]), run))
    return dict(
        mismatch=statement,
        rppd_terms=results["rppd"] if figures and "ratio_hand" in figures else None,
        sampled=figures,
        spread_rows=spread_rows,
    )
