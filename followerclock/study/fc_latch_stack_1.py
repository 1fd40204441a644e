from followerclock import spice
from followerclock.study import latches
from followerclock.study.design import Design

LATCH = latches.Latch(
    name="fc_latch_stack_1", tag="latch_stack",
    split=1.0, collector="y_n",
    # the bench sets its E-level high one diode V_BE at 0.3 mA under VCC, and the data device runs at
    # 0.3 mA with V_CE near 1.2 V
    vbe=(("E-level V_BE of the bench, diode at 0.3 mA", "vbe_diode_300u"),
         ("V_BE of QD1A at 0.3 mA, V_CE = 1.4 V", "vbe_vce14_300u")),
    formula="vee_stacked")
BENCHES = dict(latch_stack=LATCH.bench(), latch_stack_supply=LATCH.bench("supply"),
               latch_stack_delay=LATCH.bench("delay"))


def latch_runs(runner=spice.run, design=Design()):
    return latches.grid_runs(LATCH, runner, design)


def study(runs, table, design=Design(), terms=None):
    return latches.study(LATCH, runs, table, design, terms)


def context(results):
    design = results["design"]
    rows, hand_rows, compared = [], [], None
    if "stack" in results:
        rows = latches.stress_rows(LATCH, results["stack"]["groups"], design)
        if "hand" in results["stack"]:
            compared = results["stack"]["hand"]
            hand_rows = latches.hand_rows(LATCH, compared)
    return dict(stack_rows=rows, stack_hand_rows=hand_rows, stack_hand=compared)
