# every_cell

every_cell is a small placed and routed block that holds every row cell of the library as it is drawn today. It exists for the `routed` sign-off check, which merges the cells' GDS into the routed block and runs the kit's KLayout DRC and a Magic LVS against the cells' schematics. The netlist is every_cell.v, and today it contains two fc_bias_1 instances, with one fc_latch_mirror_1, one fc_latch_stack_1, one fc_mux2_1 and one fc_div2_1 on the VB net of the first.

## Ports

| port | layer | use |
|---|---|---|
| VB0 | Metal3, side edge | tail bias of the row that holds bias0 |
| VB1 | Metal3, side edge | tail bias of the row that holds bias1 |
| D, D_N, CK, CK_N | Metal3, side edge | inputs of latch0 |
| Q, Q_N | Metal3, side edge | outputs of latch0 |
| SD, SD_N, SCK, SCK_N | Metal3, side edge | inputs of latch1 |
| SQ, SQ_N | Metal3, side edge | outputs of latch1 |
| A, A_N, B, B_N, S, S_N | Metal3, side edge | inputs of mux0 |
| Y, Y_N | Metal3, side edge | outputs of mux0 |
| DCK, DCK_N | Metal3, side edge | clock inputs of div0 |
| DQ, DQ_N | Metal3, side edge | outputs of div0 |
| VCC | TopMetal1 straps | positive supply |
| VEE | TopMetal1 straps | negative supply and substrate |

The supplies are not in the Verilog. Every VCC and VEE cell pin is joined to its net by global connection in the flow.

## Building

    make cells
    flow/openroad/route every_cell

The script reads the committed LEF views in lef/ and the cell layouts in build/gds/, and writes every_cell.def, every_cell.odb and every_cell.gds with the OpenROAD and KLayout logs under build/every_cell/. OpenROAD runs on 2 threads and the detailed router with seed 42, so two runs give the same DEF.

The route takes about 9 s, split roughly evenly between OpenROAD and the KLayout stream-out. Within OpenROAD the largest step is the detailed router's pin access (about 3 s). Its time depends on which VB pins are given to the router. The VB pin of a row cell is a Metal3 strip across the whole cell, so pin access finds an access point on every 0.48 um track of it (367 on fc_latch_mirror_1). The pattern search then tries each of them against each access point of the neighbouring signal pins, and every pair costs a DRC run over the stretch of the cell between the two points. With the latch's VB pin on its net, pin access took 2 min 56 s of the route (the DRT-0267 line after "Complete pin access" in openroad.log, 1439 access points in all), while global routing and the detailed routing iterations took under a second each. A bias cell has no other signal pin, so its strip is cheap. For this reason only the bias cell's VB pin is routed, as described under Routing.

| VB pins given to the router | wall time of the route, median of 3 |
|---|---|
| every VB pin | 216 s (200 s to 219 s) |
| the bias cells' only | 9.3 s (9.1 s to 9.8 s) |

Both rows are the wall time of the whole `flow/openroad/route every_cell` command after `make cells lef`, three runs after one warm-up, pinned to two cores of a shared 8-core machine.

## Floorplan

The rows are built from fc_site (0.48 um by 12.6 um) and alternate between R0 and MX, so neighbouring rows share a VCC or VEE rail. Every VB net gets a row of its own, and the instances on that net are abutted from left to right in netlist order. A VB track is shared by every cell in its row, so the flow stops when two instances drive the same VB net. Every row begins and ends with 9.6 um of empty sites. The core lies 4.8 um inside the die at the sides and one row height at the top and bottom, because the core snaps to whole rows from the die origin.

## Power grid

The Metal1 followpins are 1.68 um wide and lie exactly on the cells' rails. One VEE and one VCC strap on TopMetal1, 2.4 um wide and 1.8 um apart, run from the bottom to the top edge of the die in each of the two empty end zones, and they drop stacked vias onto the followpins there. Keeping the via stacks off the cells avoids the cells' own Metal2 near the rails. The straps are the block's VCC and VEE pins.

## Routing

The signal pins are placed on the east and west edges on Metal3, next to the rows whose VB tracks they feed. The global and detailed routers use Metal2 to Metal5. The script stops if a net is left without wire or the detailed router reports a violation.

The router sees one VB pin in each row, the bias cell's, and wires the VB port to it. The other VB pins of the row are taken off the net before the block pins are placed, and they are joined to the bias cell's strip by abutment alone. The script stops if two neighbouring VB pins do not meet on one layer. Until the router is done these pins belong to no net, and the router keeps its wires clear of them as it would of another net's metal. They are put back on their net before the DEF is written, and the routed sign-off check's LVS sees them there.

## Adding a cell

A new row cell is added as an instance in every_cell.v, on the VB net of the bias cell whose section it belongs to, with its signal pins on new nets or ports. The scripts need no change. The LEF must be in lef/ as fc_NAME.lef and the layout in build/gds/.

## Sign-off

The `[routed]` table of signoff/cml.toml names build/every_cell/every_cell.def and build/every_cell/every_cell.gds. The check does not cover timing, antennas or metal density.
