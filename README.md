# followerclock

followerclock is a library of SiGe current-mode logic cells for the IHP SG13G2 kit, and the clock path of a radar LO chain built from them (reference mux, clock gate, divide-by-2 and divide-by-4). Every cell is drawn in Python with gdstk from the project's own npn13G2, rppd, rsil, ptap1 and ntap1 primitives on one row template, characterised in ngspice on its extracted netlist, and signed off with `signoff`.

Five cells are built: fc_bias_1, the tail-bias driver that every other cell hangs its current sources on, fc_latch_mirror_1, the current-mirror-controlled D-latch that the dividers are made of, fc_latch_stack_1, the stacked ECL latch built beside it as its peer, fc_mux2_1, the 2:1 clock mux, and fc_div2_1, the master-slave divide-by-2 of two mirror latches. The library's architecture is in doc/architecture.rst, the supply, swing, bias and divider-speed figures in doc/supply.rst, and the review findings in doc/design_review.rst. `make study` renders doc/supply.rst from the template doc/templates/supply.rst and the figures of the study's runs, so its text is edited in the template.

## Cells

Each built cell has a hand-written schematic cells/CELL/CELL.spice, a device table and layout generator followerclock/cells/CELL.py, a Verilog model cells/CELL/CELL.v (fc_bias_1 has none, because it has no logic), a LEF view lef/CELL.lef and a `[[cell]]` entry in signoff/cml.toml. Testbench decks are named after their cell (benches/CELL.sp, and benches/CELL_PURPOSE.sp for each further bench), while benches/vbe.sp and benches/mismatch.sp are device benches of the supply study.

| cell | testbenches | read by |
|---|---|---|
| fc_bias_1 | benches/fc_bias_1.sp, benches/fc_bias_1_load.sp, benches/fc_bias_1_start.sp | ngspice's own measures |
| fc_latch_mirror_1 | benches/fc_latch_mirror_1.sp, benches/fc_latch_mirror_1_offset.sp | followerclock/latch.py for the first |
| fc_latch_stack_1 | benches/fc_latch_stack_1.sp, benches/fc_latch_stack_1_offset.sp | followerclock/latch.py for the first |
| fc_mux2_1 | benches/fc_mux2_1.sp, benches/fc_mux2_1_select.sp | followerclock/mux.py for the first |
| fc_div2_1 | benches/fc_div2_1.sp, benches/fc_div2_1_toggle.sp | followerclock/div2.py for the first, followerclock/toggle.py for the second |

The supply study also runs a delay and a supply-sweep bench of each latch, and the speed study runs a divide-by-2 of two mirror latches (benches/fc_latch_mirror_1_divider.sp, benches/fc_latch_mirror_1_divider_mux.sp and benches/fc_latch_mirror_1_output.sp, read by followerclock/divider.py). `python3 -m followerclock.study.speed` takes about 30 minutes on seven cores and writes doc/speed.json, from which `make study` draws the section Divider speed of doc/supply.rst. The report records the parameters and points of its runs, and a test fails when the study no longer matches it.

The toggle search of fc_div2_1 is a command bench: signoff runs `python3 -m followerclock.toggle` once for each corner, and it runs benches/fc_div2_1_toggle.sp over its frequency list and bisection. The tests run every other bench of the table above once at tt on the extracted cells and compare each printed figure with tests/cases/bench_figures_tt.json to four significant digits. After a deliberate change to a bench or a cell, `python3 tests/bench_figures.py --write` writes that file again.

Every device table is drawn by followerclock/place.py and followerclock/route.py into build/gds/CELL.gds, which `make cells` builds and which is not committed. The Liberty views lib/followerclock_tt.lib, lib/followerclock_ss.lib and lib/followerclock_ff.lib hold every cell.

## Setting up and running

A machine of the project's kind has the kit in `$PDK_ROOT/ihp-sg13g2`, ngspice, KLayout, Magic, Netgen and the `signoff` command on its path. Two commands set up a fresh machine and run everything:

    apt-get install -y poppler-utils patch && python3 -m pip install -e ".[test]"
    make check && make test

`make check` builds every cell, its LEF and Liberty views, the extracted netlists and the every-cell block, then runs `signoff run signoff/cml.toml`. `make test` runs the project's own tests with pytest. The supply study reads the specification's sampled rows from that sign-off run (build/signoff/cml), so its document test needs `make check` first and fails on a report that is older than the benches or cells. CI runs the same steps in that order through `.ci/run`, which also prints the open items in signoff/pending and the time of each stage.

| target | result |
|---|---|
| `make cells` | build/gds/CELL.gds for every cell |
| `make lef` | build/lef/CELL.lef and fc_site.lef |
| `make extract` | build/extracted/CELL.spice from `signoff extract` |
| `make lib` | build/lib/followerclock_CORNER.lib |
| `make routed` | build/every_cell/every_cell.def and .gds, the OpenROAD block of every row cell |
| `make views` | copies the built LEF and Liberty over the committed ones |
| `make study` | doc/supply.rst, rendered from doc/templates/supply.rst with the figures of the study's benches |

## Sign-off

`signoff` is a tool that the project needs and does not ship. It is installed on the machine, and the project never edits it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason, which is the state of work in progress and never of a release.

Every Python package that the plan names (gdstk, KLayout's Python module, numpy, pytest), Jinja2, which renders doc/supply.rst, and liberty-parser, with which the tests read the written Liberty back, are served by PyPI, and pyproject.toml pins each one.
