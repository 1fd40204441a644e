# followerclock

followerclock is a library of SiGe current-mode logic cells for the IHP SG13G2 kit, and the clock path of a radar LO chain built from them (reference mux, clock gate, divide-by-2 and divide-by-4). Every cell is drawn in Python with gdstk from the project's own npn13G2, rppd, rsil, ptap1 and ntap1 primitives on one row template, characterised in ngspice on its extracted netlist, and signed off with `signoff`.

Two cells are built: fc_bias_1, the tail-bias driver that every other cell hangs its current sources on, and fc_latch_mirror_1, the current-mirror-controlled D-latch that the dividers are made of. The library's architecture is in doc/architecture.rst, the supply, swing and bias values in doc/supply.rst, and the review findings in doc/design_review.rst. `make study` renders doc/supply.rst from the template doc/templates/supply.rst and the figures of the study's runs, so its text is edited in the template.

## Cells

The files of each built cell are listed below. Testbench decks are named after their cell (benches/CELL.sp, and benches/CELL_PURPOSE.sp for each further bench), while benches/vbe.sp and benches/mismatch.sp are device benches of the supply study.

| view | fc_bias_1 | fc_latch_mirror_1 |
|---|---|---|
| schematic | cells/fc_bias_1/fc_bias_1.spice | cells/fc_latch_mirror_1/fc_latch_mirror_1.spice |
| device table and layout generator | followerclock/cells/fc_bias_1.py | followerclock/cells/fc_latch_mirror_1.py |
| Verilog model | none, the cell has no logic | cells/fc_latch_mirror_1/fc_latch_mirror_1.v |
| LEF | lef/fc_bias_1.lef | lef/fc_latch_mirror_1.lef |
| testbenches | benches/fc_bias_1.sp, benches/fc_bias_1_load.sp and benches/fc_bias_1_start.sp | benches/fc_latch_mirror_1.sp, read by followerclock/latch.py, and benches/fc_latch_mirror_1_offset.sp |
| sign-off | the `[[cell]]` entry fc_bias_1 in signoff/cml.toml | the `[[cell]]` entry fc_latch_mirror_1 and its `[[fault]]` entries in signoff/cml.toml |

Every device table is drawn by followerclock/place.py and followerclock/route.py into build/gds/CELL.gds, which `make cells` builds and which is not committed. The Liberty views lib/followerclock_tt.lib, lib/followerclock_ss.lib and lib/followerclock_ff.lib hold every cell.

## Setting up and running

A machine of the project's kind has the kit in `$PDK_ROOT/ihp-sg13g2`, ngspice, KLayout, Magic, Netgen and the `signoff` command on its path. Two commands set up a fresh machine and run everything:

    apt-get install -y poppler-utils && python3 -m pip install -e ".[test]"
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

Every Python package that the plan names (gdstk, KLayout's Python module, numpy, pytest) and Jinja2, which renders doc/supply.rst, are served by PyPI, and pyproject.toml pins each one.
