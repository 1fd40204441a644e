import sys

from followerclock import spice
from followerclock.study import (fc_bias_1, fc_latch_mirror_1, fc_latch_stack_1, latches, mismatch, npn, page,
                                 report, rppd, speed, supply)
from followerclock.study.design import Design, StudyError

DOC = spice.ROOT / "doc" / "supply.rst"
COMMAND = "python3 -m followerclock.study"

BENCHES = dict(**npn.BENCHES, **fc_bias_1.BENCHES, **mismatch.BENCHES, **fc_latch_mirror_1.BENCHES,
               **fc_latch_stack_1.BENCHES, divider=speed.BENCH, divider_mux=speed.MUX_BENCH,
               output=speed.OUTPUT_BENCH)
LATCHES = (fc_latch_mirror_1.LATCH, fc_latch_stack_1.LATCH)


def study(table, runs, design=Design(), sheets=None, hand=None, load=None, sampled_runs=None, latch_runs=None,
          latch_terms=None, stack_runs=None, peer_runs=None):
    results = dict(design=design, table=table, runs=runs, sheets=sheets)
    picks = npn.extremes(table)
    results.update(picks)

    # the supply arithmetic takes the bias share and helper shift of fc_bias_1, but its checks come first
    line, line_checks = fc_bias_1.study(design, runs, table, sheets)
    figures, supply_checks = supply.study(design, picks, line["bias"], line["helper"], sheets)
    results.update(line)
    results.update(figures)
    checks = supply_checks + line_checks

    if hand is not None:
        results["hand"], more = npn.hand_study(hand, table)
        checks += more
    if load is not None:
        results["load"], more = fc_bias_1.load_study(load, design)
        checks += more
    if sampled_runs is not None:
        spreads, device_checks = mismatch.study(sampled_runs, hand)
        window = results["windows"][design.window_density]
        bias, more = fc_bias_1.sampled_study(sampled_runs, spreads["ratios"]["ratio_w2"], results["spread"], window)
        results["sampled"] = dict(spreads, **bias)
        checks += more + device_checks
    if latch_runs is not None:
        results["latch"], more = fc_latch_mirror_1.study(latch_runs, table, design, latch_terms)
        checks += more
    if stack_runs is not None:
        results["stack"], more = fc_latch_stack_1.study(stack_runs, table, design, latch_terms)
        checks += more
    if peer_runs is not None:
        if "latch" not in results or "stack" not in results:
            raise StudyError("the latches are compared only with the grid runs of both")
        figures = {fc_latch_mirror_1.LATCH.name: results["latch"], fc_latch_stack_1.LATCH.name: results["stack"]}
        formulas = dict(vee_mirror=results["vee_mirror"], vee_stacked=results["vee_stacked"])
        results["peers"], more = latches.peer_study(LATCHES, peer_runs, figures, formulas, design)
        checks += more

    results["checks"] = [(name, value, limit, sense, unit_name,
                          value <= limit if sense == "<=" else value >= limit)
                         for name, value, limit, sense, unit_name in checks]
    return results


def page_context(results, statement):
    values = dict(command=COMMAND, design=results["design"],
                  benches={name: page.relative(path) for name, path in BENCHES.items()},
                  check_rows=page.check_rows(results["checks"]))
    for part in (npn.context(results), supply.context(results), fc_bias_1.context(results),
                 mismatch.context(results, statement), fc_latch_mirror_1.context(results),
                 fc_latch_stack_1.context(results), latches.context(results, LATCHES),
                 speed.context(results["speed"]) if results.get("speed") else dict(speed=None),
                 dict(divider_sampled=results.get("divider_sampled"))):
        taken = values.keys() & part.keys()
        if taken:
            raise StudyError(f"page values given twice: {', '.join(sorted(taken))}")
        values.update(part)
    return values


def render(results, statement, template=page.TEMPLATE):
    return page.render_page(page_context(results, statement), template)


def generate(runner=spice.run, signoff_run=report.RUN):
    # the rows that the specification samples are read from the sign-off run, not run again
    signed = report.load(signoff_run)
    design = Design()
    table = npn.sweep(runner)
    runs = fc_bias_1.bias_sweep(runner, design)
    sheets = rppd.rppd_sheet()
    card = npn.model_card(npn.HAND_POINT["nx"], npn.HAND_POINT["corner"])
    hand = npn.hand_vbe(npn.HAND_POINT["current"], card, npn.HAND_POINT["temp"])
    statement = npn.mismatch_statement()
    terms = rppd.rppd_mismatch()

    sampled_runs = dict(mismatch=mismatch.sampled(runner, mismatch.MISMATCH_BENCH, mismatch.MISMATCH_FIGURES),
                        bias=report.sampled_row(signed, "bias_vre_sampled", "tt"),
                        **fc_bias_1.mismatch_runs(runner, runs, design),
                        card=card, area_sigma=statement["area_sigma"], rppd=terms, sheet=sheets["res_typ"])
    pair = npn.hand_vbe(fc_latch_mirror_1.LATCH_PAIR["current"], card, fc_latch_mirror_1.LATCH_POINT["temp"])
    latch_terms = dict(rppd=terms, sheet=sheets["res_typ"], card=card, area_sigma=statement["area_sigma"],
                       hand=pair, offset=report.sampled_row(signed, "mirror_offset_sampled", "tt temp=27"))
    results = study(table, runs, design, sheets, hand, fc_bias_1.load_run(runner, design), sampled_runs,
                    fc_latch_mirror_1.latch_runs(runner, design), latch_terms,
                    fc_latch_stack_1.latch_runs(runner, design),
                    latches.peer_runs(LATCHES, npn.vbe_max(table, "600u"), runner, design))

    results["rppd"] = terms
    results["speed"] = speed.load()
    results["divider_sampled"] = dict(swing=report.sampled_row(signed, "div2_swing_sampled", "tt"),
                                      half=report.sampled_row(signed, "div2_half_sampled", "tt"))
    results["sizes"] = fc_bias_1.device_sizes()
    results["unprinted"] = fc_bias_1.unprinted()
    return render(results, statement), results


def main():
    text, results = generate()
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)

    failed = [check[0] for check in results["checks"] if not check[-1]]
    for name in failed:
        print(f"FAIL {name}", file=sys.stderr)
    print(f"wrote {DOC.relative_to(spice.ROOT)}")
    return 1 if failed else 0
