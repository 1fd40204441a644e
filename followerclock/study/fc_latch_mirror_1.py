import math
from fractions import Fraction

from followerclock import spice
from followerclock.study import latches
from followerclock.study.design import Design
from followerclock.study.mismatch import SPREAD_TOLERANCE, compare_spread
from followerclock.study.npn import hand_vbe_sigma

LATCH = latches.Latch(
    name="fc_latch_mirror_1", tag="latch_mirror",
    # T1 takes four of the five equal emitter branches of the tail
    split=0.8, collector="Q_N",
    vbe=(("V_BE at 0.8 mA, V_CE = 0.3 V", "vbe_vce03_800u"),),
    formula="vee_mirror")
LATCH_BENCH = LATCH.bench()
LATCH_OFFSET_BENCH = LATCH.bench("offset")
BENCHES = dict(latch=LATCH_BENCH, latch_offset=LATCH_OFFSET_BENCH, latch_mirror_supply=LATCH.bench("supply"),
               latch_mirror_delay=LATCH.bench("delay"))
LATCH_POINT = latches.HAND_POINT
# data-pair instances a side, and the current of each
LATCH_PAIR = dict(instances=3, current=0.8e-3)


def latch_runs(runner=spice.run, design=Design()):
    return latches.grid_runs(LATCH, runner, design)


def pair_offset_sigma(hand, card, area_sigma, instances=LATCH_PAIR["instances"]):
    # two sides, each the mean of its instances' area factors
    return math.sqrt(2 / instances) * hand_vbe_sigma(hand, card, area_sigma)


# checks

def study(runs, table, design=Design(), terms=None):
    figures, checks = latches.study(LATCH, runs, table, design, terms)
    if terms is not None and "offset" in terms:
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
        rows = latches.stress_rows(LATCH, results["latch"]["groups"], design)
        if "hand" in results["latch"]:
            hand_rows = latches.hand_rows(LATCH, results["latch"]["hand"])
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
        latch_tolerances=dict(swing=latches.SWING_TOLERANCE, vce=latches.VCE_TOLERANCE, spread=SPREAD_TOLERANCE),
        # an even split against the drawn one
        latch_even_share=str(Fraction(0.5 / LATCH.split).limit_denominator(8)),
    )
