Architecture
============

followerclock is a library of SiGe current-mode logic (CML) cells for the clock path of a radar LO chain on IHP SG13G2, together with the block that this path is built from. Every cell is drawn in Python with gdstk from the project's own device primitives, placed on one row template, characterised in ngspice on the netlist that ``signoff extract`` writes, and signed off with ``signoff``. The LO-chain block is placed on a fixed pitch and wired by the project's channel router, the same code that wires the channels inside each cell. A second block, placed and routed by OpenROAD, holds every row cell and shows that the cells route in a standard flow.

The circuits come from the lectures on low-power ECL (Digital Integrated Circuits, lectures 20 and 21). The core storage element is the mirror-controlled latch of lecture 21 (current mirror control logic). The standard two-level stacked ECL latch of lecture 20 is built beside it as its peer, so that the two can be compared on the same benches and supply.

The specification of the cells is signoff/cml.limits.toml. It is a locked copy and is not edited in the repository. The design review record (doc/design_review.rst) lists what the reviews of this plan found and how the plan changed, and the supply study (doc/supply.rst) derives the library's values and names the run behind each figure. signoff/pending lists the cells, blocks, views, rows and faults of this design that are not built yet, each with its reason.

Supplies, levels and bias
-------------------------

.. table:: Supply and bias nets

   =====  ===========================================================================
   net    role
   =====  ===========================================================================
   VCC    positive supply, top rail of every row cell
   VEE    negative supply and substrate, bottom rail, 0 V in every simulation
   VB     tail bias, referenced to VEE, driven by fc_bias_1 on its own Metal3 track
   =====  ===========================================================================

The supply V_S = VCC − VEE is one value for the whole library with a tolerance of ±5%. The stacked latch sets it, because its tail lies three V_BE below VCC, and V_S must give that tail at least V_CE,min at −40 °C, the worst HBT corner and −5%. signoff corners carry V_S as ``vdd``, with VEE at 0 V.

Every logic signal is a differential pair (A, A_N). There are two level families, and every pin states its family in the datasheet and in the comments of its Liberty and LEF views.

.. table:: Level families

   ========  ==========  ===============  ===========================================================================
   family    high        low              used by
   ========  ==========  ===============  ===========================================================================
   C-level   VCC         VCC − ΔV         mirror latch, divide-by-2, divide-by-4, mux, clock gate, clock buffer
   E-level   VCC − V_BE  VCC − V_BE − ΔV  stacked latch, output of the emitter-follower level shifter
   ========  ==========  ===============  ===========================================================================

ΔV is the single-ended swing, one value for the library. It must lie in the window that the stacked latch leaves at −40 °C and the worst HBT corner. The conducting upper device has V_CE = 2 V_BE − ΔV and the output follower in its low state has V_CE = V_BE + ΔV, so

    2 V_BE,max − 1.4 V ≤ ΔV ≤ 1.4 V − V_BE,max

with V_BE,max taken at each device's own current. For devices at 0.6 mA per Nx the window is 0.44 V to 0.48 V, which is narrower than the spread of the bias and the rails together. The upper pairs and the output followers of fc_latch_stack_1 therefore run at about 0.3 mA per Nx (two instances of Nx = 1 a side at I0), where the window is 0.385 V to 0.508 V, and ΔV = 0.45 V sits near its centre. A C-level input is high at VCC, so the conducting device of a C-level pair sits at V_CE = V_BE − ΔV, with its base-collector junction forward biased. At 0.6 mA per Nx and 125 °C that leaves about 0.31 V with ΔV = 0.45 V. At 0.3 mA per Nx it would leave 0.28 V at the best HBT corner. The mirror latch runs its pairs at 0.8 mA and 1.2 mA per Nx for speed, where V_BE is higher, and has a swing of 0.44 V (see Mirror latch).

Every current source is an npn13G2 with its base on VB and an rppd emitter resistor R_E to VEE, so it carries I = (V_B − V_BE)/R_E and its emitter sits at V_RE = I·R_E. A source whose collector lies k V_BE below VCC sees V_CE = V_S − k·V_BE − V_RE. Only the stacked latch has k = 3. Every shallower source (the two-level tails of the mux and the clock gate, and every one-level tail) gets 3 − k diode-connected npn13G2 in series with its collector, so that each source sits in the same V_CE window as the stacked tail, about 0.35 V to 1.33 V. The mirror latch, and the dividers built from it, use a resistor in place of the tail's level diode (see Mirror latch). Followers with a swinging output have no current source (see Followers).

Load resistors are rppd as well, so the swing I·R_L follows the ratio R_L/R_E and not the sheet resistance. V_RE is 0.4 V rather than 0.3 V. Every millivolt of bias and rail error is then divided by 0.4 V, and the supply rises by 0.1 V to keep the stacked tail's V_CE between about 0.35 V and 1.33 V.

Library values
~~~~~~~~~~~~~~

.. table:: Values fixed by the supply study

   ======================  ===========  ====================================================
   value                   nominal      note
   ======================  ===========  ====================================================
   supply V_S              3.7 V        ±5%, VEE at 0 V
   swing ΔV                0.45 V       single-ended; 0.44 V in the mirror latch and the
                                        mux
   unit tail I0            0.6 mA       one npn13G2 with Nx = 1
   emitter drop V_RE       0.4 V        held by fc_bias_1 over supply and temperature
   R_E                     667 Ω        rppd
   R_L                     750 Ω        rppd, so ΔV = V_RE·R_L/R_E
   sources on one VB line  at most 24   one VB section
   ======================  ===========  ====================================================

The supply study takes V_BE of npn13G2 from benches/vbe.sp at 0.3 mA and 0.6 mA per Nx, at −40 °C, 27 °C and 125 °C and at the typical, best and worst HBT corners. From it the study computes V_EE,min = 2 V_BE + V_CS for the mirror latch and V_EE,min = 3 V_BE + V_CS for the stacked latch, where V_CS = V_RE + V_CE,min is the current source's drop, and fixes V_S, ΔV, I0 and V_RE. It then tabulates V_CE, V_CB and the collector current of every device of every cell in each logic state, at each corner, supply end and temperature, against the device limits. A hand calculation of V_BE (V_T ln(I_C/I_S) from the model card plus the ohmic drops) is compared with the simulated value at one point. The figures of the lecture notes are quoted there as context only.

benches/vbe.sp and benches/mismatch.sp are the device benches of the study, and its bias figures come from the benches of fc_bias_1. doc/supply.rst is rendered from the Jinja2 template doc/templates/supply.rst with the figures that the modules of followerclock/study compute, so a change to the study is made in the template or in the code and not in the rendered page. Each cell's runs, checks and page values are kept in a module named after the cell (followerclock/study/fc_bias_1.py, for example), and followerclock/study/main.py joins them in a fixed order.

Bias driver
~~~~~~~~~~~

The swing is V_RE·R_L/R_E, so it holds only if V_B − V_BE of a unit source holds. A bias branch fed from VCC through a resistor makes V_RE follow V_S − 2 V_BE, which moves the swing by about ±0.05 V over the supply tolerance alone at −40 °C (design review record, finding S1). fc_bias_1 therefore sets V_B from a fractional band-gap voltage and has no reference branch from VCC.

.. table:: fc_bias_1 devices

   ==========  ============================================================================
   device      role
   ==========  ============================================================================
   RN          rppd from VCC to the top node T, the only path that depends on V_S
   QM, RA, RB  V_BE multiplier between T and VEE with RA/RB ≈ 1.42, so T ≈ 2.42 V_BE. QM is
               eight parallel npn13G2 of Nx = 1. RA is six rppd 2.74 µm by 9.3 µm, RB six
               2.6 µm by 6.18 µm
   QP1, QP2    Widlar source fed from T through RIN, whose PTAT current out of the base
               node of QM adds IP·RA to T. QP1 is four parallel npn13G2 and QP2 sixteen,
               interleaved, so the emitter-area ratio is 4
   RP          rppd from the emitters of QP2 to VEE, which sets IP and with it the
               temperature term of V_RE
   RC, DC      RC from T to the helper's base node CP carries the collector current of QM,
               so CP = T − IC·RC cancels the rise of V_BE(QM) with supply. DC keeps V_CE of
               QM under 1.4 V
   QH          beta helper, four parallel npn13G2 of Nx = 1, base on CP, emitter on VB
   DL1, DL2    level diodes over the collector of QH, Nx = 2 each, so that QH keeps V_CE
               above 0.3 V at −40 °C and −5%
   RPD         rppd pull-down from VB to VEE, about 2 kΩ, which sets the current of QH
   ==========  ============================================================================

V_B = CP − V_BE(QH), so V_RE of a unit source is (RA/RB − 1)·V_BE plus the PTAT term IP·RA, less IC·RC, plus the differences between the V_BE of QM, QH and the source. With the first-order temperature term nulled by RP, V_RE is about (RA/RB − 1)·V_G0′ − IC·RC, where V_G0′ ≈ 1.10 V is the V_BE of the kit's npn13G2 extrapolated to 0 K. A ratio of 1.25 would give only about 0.17 V, and V_RE = 0.4 V needs RA/RB ≈ 1.42 with QM at eight instances. Every branch is fed from VCC through a resistor and no branch biases itself, so the cell has no zero-current state. A power-up testbench ramps VCC from 0 V, and the rows bias_start_fast and bias_start_slow judge whether V_B settles at every corner.

V_B carries the V_BE of QM with the gain 1 + RA/RB, the ΔV_BE of the Widlar pair with the gain RA/RP, the ratio RA/RB with the gain V_BE, and the V_BE of QH with unit gain. Because the kit draws one area factor per npn13G2 instance (see Device limits), only parallel instances average these terms. The first drawing of fc_bias_1 had one instance of each device and ratio resistors 0.8 µm and 1.2 µm wide, and its V_B had a sigma of 15.2 mV over 200 seeds at tt (design review record, finding L1). The ratio devices are therefore parallel instances, and the Widlar pair has the area ratio 4, so that its ΔV_BE gains V_T·ln 4 and the gain RA/RP falls. RA and RB are 2.74 µm and 2.6 µm wide. At a given resistance the rppd spread goes as 1/w, so doubling the width halves it. The unit source under the line adds its own 4.1 mV, which no change to the bias cell removes. The spread grows with temperature, so the corner ends of the swing are judged with the sampled spread at the grid points where V_RE is least and greatest, both at 125 °C (supply study, section Bias under mismatch).

Tail error
~~~~~~~~~~

A far tail differs from its nominal current by

    ΔI/I = (ΔV_EE + ΔV_VB)/V_RE + ΔV_H/V_RE + 1/(β + 1) + ε_bias

where ΔV_EE and ΔV_VB are the rail and VB drops between the bias cell and that tail, and 1/(β + 1) is the source's own base current. ΔV_H is the rise of V_BE(QH) from one to N sources on the line,

    ΔV_H = V_T·ln((I_PD + N·I_B)/(I_PD + I_B)),  I_B = I0/β

and ε_bias is the bias driver's own spread over supply, temperature and HBT and resistor corner, measured on its bench with the line fully loaded. Because ε_bias already holds the full-load shift, ΔV_H counts on the high side only, for a lightly loaded section. The (N + 1)/β term of a mirror-type reference does not apply, because V_B is set as a voltage.

The supply study states the total, which must fit inside the ΔV window. It allows 1% for the rail share, which at V_RE = 0.4 V is 4 mV of VEE and VB drop together, and rail width, strap pitch and the length of a VB section follow from it.

VB sections
~~~~~~~~~~~

Bias cells on one VB track fight. The helpers can only source current, so the bias cell with the highest V_B sets the line and the others turn off. Every VB track is therefore cut into sections by the row cell fc_vbcut_1, which continues VCC, VEE and the signal grid but carries no Metal3 on the VB track. Each section holds one fc_bias_1 and at most 24 unit sources, and its length follows from the VEE drop allowed for the rail share of the tail error. lo_chain measures the swing of every cell and judges the least and the greatest.

Followers
~~~~~~~~~

A follower's output swings by ΔV, so a current source under it would see its V_CE move by ΔV as well. With a source under a follower the headroom is

    V_CE = V_S − k·V_BE − ΔV·(1 − s) − V_RE

where s is 1 with the output high and 0 with it low. At −40 °C, −5% and the output low, no count of level diodes keeps an E-level follower's source above V_CE,min while keeping it under 1.4 V at 125 °C, +5% and the output high (supply study, section Source headroom). Every follower with a swinging output therefore uses an rppd pull-down to VEE. The pull-down is sized so that the follower's current stays between a quarter and twice its nominal current at both ends of the supply and temperature range. The follower's own V_CE is V_S − V_out. For the E-level followers the output lies at most 2 V_BE + ΔV below VCC, and that V_CE is checked against 1.4 V in the stress table of the supply study.

Device limits
-------------

.. list-table:: npn13G2 limits
   :header-rows: 1
   :widths: 40 25 35

   * - limit
     - value
     - source
   * - V_CE of a conducting npn13G2 (collector current above 1% of its stage current)
     - at most 1.4 V
     - NPN13G2_BVCEO minimum, SG13G2 Process Specification, section 3.1
   * - V_CB of an npn13G2 that is off
     - at most 3.8 V
     - NPN13G2_BVCBO minimum, same section
   * - reverse V_BE of an npn13G2 that is off
     - at most 1.0 V
     - NPN13G2_BVEBO minimum, same section
   * - collector current
     - at most 1.5 mA per Nx where V_CE is below 2 V, 3 mA per Nx at 2 V
     - the kit's npn13G2 device parameters (Ic,max at V_CE = 2 V, half of it at 0.5 V)

An off device has its base held low by a driven node, so the limit that applies to it is the collector-base breakdown. Its V_CE is still reported in the study's table. The limits hold at every corner, at both ends of the supply tolerance and at −40 °C, 27 °C and 125 °C.

The kit's HBT and resistor corner libraries carry mismatch sections (hbt_typ_mismatch, res_typ_mismatch and their wcs and bcs peers), and signoff's sampled rows load the mismatch section of every model file, so each sample carries the rppd local spread as well as the npn13G2 area spread. The kit draws one Gaussian area factor (10% for one sigma) for every npn13G2 instance, whatever its Nx, and the factor scales the ohmic and high-injection terms of the device as well as I_S. One instance therefore moves its V_BE by about 2.7 mV for one sigma at 10 µA and by 4.5 mV at 0.6 mA, and only parallel instances average the spread. For rppd 1 µm wide the ratio R_L/R_E has a sigma of about 1.5%, which is larger than the HBT term of a unit source (about 4.1 mV on 0.4 V). The load and emitter resistors of the latch cells are therefore drawn at least 2 µm wide. The supply study names both terms in the swing budget and applies no spread of its own on top of the kit's sections (supply study, section Mismatch).

Cells
-----

Names follow ``fc_<function>_<drive>``, where drive 1 is the unit tail current I0. Every cell has the ports VCC and VEE, and every cell except fc_vbcut_1 has VB.

.. list-table:: Cells
   :header-rows: 1
   :widths: 18 34 20 18 10

   * - cell
     - function
     - inputs
     - outputs
     - order
   * - fc_bias_1
     - tail-bias reference, drives VB
     - none
     - VB
     - central
   * - fc_latch_mirror_1
     - D-latch, transparent while CK is high, lower pair replaced by diode-connected mirrors at n1 and n2
     - D, D_N, CK, CK_N (C-level)
     - Q, Q_N (C-level)
     - central
   * - fc_latch_stack_1
     - standard two-level stacked ECL D-latch
     - D, D_N, CK, CK_N (E-level)
     - Q, Q_N (E-level)
     - central
   * - fc_div2_1
     - master-slave divide-by-2 from two mirror latches
     - CK, CK_N
     - Q, Q_N
     - central
   * - fc_mux2_1
     - 2:1 clock mux, two-level stack, select on the lower level
     - A, A_N, B, B_N, S, S_N
     - Y, Y_N
     - central
   * - fc_efshift_1
     - emitter-follower level shifter, C-level to E-level
     - A, A_N
     - Y, Y_N
     - core
   * - fc_clkbuf_1, fc_clkbuf_2
     - CML clock buffer, two drives
     - A, A_N
     - Y, Y_N
     - core
   * - fc_clkgate_1
     - latch plus stack clock gate (EN latched while CK is low)
     - CK, CK_N, EN, EN_N
     - GCK, GCK_N
     - core
   * - fc_div4_1
     - divide-by-4 from two divide-by-2 stages
     - CK, CK_N
     - Q, Q_N
     - core
   * - fc_term_1
     - differential line termination
     - A, A_N
     - none
     - core
   * - fc_vbcut_1
     - end of a VB section, rails continue and VB is cut
     - none
     - none
     - core
   * - fc_xor_efl_1
     - emitter-function-logic XOR phase detector
     - A, A_N, B, B_N
     - Y, Y_N
     - later
   * - fc_div3_1
     - divide-by-3
     - CK, CK_N
     - Q, Q_N
     - later
   * - fc_cml2cmos_1
     - CML to CMOS converter onto the kit's 1.2 V rails
     - A, A_N
     - Y
     - later

The divide-by-2 and divide-by-4 have no reset. Their power-up state is given to signoff with ``start``, and division is judged from either start.

Mirror latch
~~~~~~~~~~~~

fc_latch_mirror_1 follows Digital Integrated Circuits, lecture 21 (current mirror control logic, slide times 00:37:13 to 00:44:30). CK and CK_N drive the emitter followers F1 and F2 into the nodes n1 and n2. n1 carries the diode-connected D1 and the bases of the mirror T1, and n2 likewise D2 and T2. Every emitter of D1, D2, T1 and T2 goes through its own rppd RM to one node x, and x goes through the rppd RLV to the tail. T1 feeds the data pair, whose bases are D and D_N, and T2 feeds the hold pair, whose bases are Q and Q_N. The collectors meet at Q and Q_N, each with a load R_L to VCC. The clock steers a fixed tail current, so the cell does not depend on the supply, and its minimum supply is 2 V_BE plus the current source's drop. The data and hold pairs take C-level inputs directly, without followers.

.. table:: fc_latch_mirror_1 devices

   ==========  =====================================================  ==========================================
   device      size                                                   role
   ==========  =====================================================  ==========================================
   QTA to QTE  npn13G2 Nx = 1, each with R_E (rppd 2 µm × 4.88 µm)    tail, five unit sources, 5·I0 = 3.0 mA
   RLV         rppd 4 µm × 3.32 µm, about 233 Ω                       0.7 V at 3.0 mA, in place of a level diode
   F1, F2      npn13G2 Nx = 1                                         clock followers
   RPD1, RPD2  rppd 0.75 µm × 9.3 µm, three in series, about 9.8 kΩ   follower pull-downs
   D1, D2      npn13G2 Nx = 1, each with one RM                       mirror diodes
   T1, T2      four npn13G2 Nx = 1 each on one emitter net, one RM    mirrors, 4:1 to the diode
               per instance
   RM          rppd 2 µm × 1.03 µm, about 168 Ω                       0.1 V at 0.6 mA
   QD1, QD2    three npn13G2 Nx = 1 each                              data pair, 0.8 mA an instance
   QH1, QH2    two npn13G2 Nx = 1 each                                hold pair, 1.2 mA an instance
   RL1, RL2    rppd 5 µm × 3.3 µm, about 185 Ω                        loads, long enough to reach VCC
   ==========  =====================================================  ==========================================

The values follow from the rows of the specification, from the kit's mismatch model and from the toggle rate of the divide-by-2 built from two of these latches.

* **Speed.** A divide-by-2 toggles only as fast as each latch's output node settles within half an input period, 22.7 ps at 22 GHz. With a tail of 2·I0 and R_L of 471 Ω on 35 fF the first drawn latch divided up to 12.4 GHz at ss (design review record, section Review of the divider, block and characteriser plan). The tail is therefore five unit sources and R_L 185 Ω, for about the same swing. The data pair keeps three instances a side for the offset, and the hold pair is two instances a side, because one instance would carry 2.4 mA, past the limit of 1.5 mA per Nx. A divider of two drawn cells, loaded by a second divider's clock inputs and 50 µm of channel pair, divides with full swing at speed up to 22.75 GHz at ss, 30.25 GHz at tt and 36.75 GHz at ff (supply study, section Divider speed, which also gives the toggle rate against tail current and R_L, and the least half peak-to-peak at every point of the search list).
* **Pair headroom.** A C-level input is high at VCC, so the conducting device of a pair has V_CE = V_BE − ΔV, with ΔV the cell's own swing. The data-pair devices run at 0.8 mA and the hold-pair devices at 1.2 mA, where V_BE is about 35 mV to 50 mV higher than at 0.3 mA, so the swing can rise to 0.44 V and keep V_CE above 0.3 V at the best HBT corner and 125 °C.
* **Offset.** The kit draws one area factor per npn13G2 instance, so only parallel instances average the V_BE spread, and the ohmic part of the spread grows with the current of each instance. On the schematic at tt and 125 °C, two instances a side at 1.2 mA had a sampled offset of −15.5 mV to +16.0 mV (mean ± 3σ, σ 5.25 mV), past the ±15 mV rows, and three instances a side at 0.8 mA had ±12.8 mV (σ 4.21 mV). The data pair is therefore three instances a side.
* **Split.** T1 is four instances and D1 one, with matched emitter resistors, so T1 takes 4/5 of the tail and the swing is (4/5)·5·I0·R_L. RM divides a V_BE mismatch in the split by (V_T + 0.1 V)/V_T, about 4 at 27 °C. RM is drawn once per instance and per emitter finger, so a device of Nx = n has n resistors in parallel and the split follows the drawn Nx. The four instances of T1 share one emitter net, because ten emitter nets between the resistors and the mirrors do not fit in the low channel. Extraction then renames them, and followerclock.latch takes the current of each from the probed D1 on the same base, scaled by the difference of their V_BE.
* **Steering.** The pull-downs keep the off follower conducting, so the off node lies a follower V_BE below its clock input and the off mirror carries well under 0.1% of the tail. Without them the off node floats up under D2 and the off mirror carries up to 0.9% at 125 °C, which in the hold state runs through the data pair against the held output and lowers its swing (design review record, finding M1). The pull-downs also empty the node of the mirror that is turning off. Once x has risen with the other node, D1 and T1 are cut off and their base charge leaves only through the pull-down, so the next edge cannot steer the tail back until that node has fallen. The pull-downs are therefore 9.8 kΩ, about 0.28 mA each, in place of the 24 kΩ of the first drawn latch.
* **Clock edges.** While the clock crosses, the master and the slave of a divider are both partly transparent, and with a slow crossing the loop through them races. The clock inputs need edges from 20% to 80% of at most 100 ps at ss, or a sine clock of at least 2 GHz (design review record, finding P2). The latch's own output, with a time constant of 10 ps to 19 ps under a divider's load, gives such edges.
* **Hold pair.** Its offset is judged by no row, so each side has the fewest instances that the current limit allows.
* **Tail.** RLV drops 0.7 V and keeps the tail's V_CE between 0.473 V (wcs, −40 °C, 3.515 V) and 1.151 V (bcs, 125 °C, 3.885 V) over the grid (design review record, finding P4).
* **Layout.** Q, Q_N, D and D_N are kept short. The data pair, the loads and the hold pair stand side by side at one end of the cell, and the mirrors, their emitter resistors and x stand apart from them, so that no output trunk runs beside x, which steps with every clock edge. Q and Q_N run on the outer tracks of their channel, which cuts their coupling from 9.2 fF to 1.8 fF in the extracted cell. The loads are 5 µm wide so that their upper heads reach VCC.

A device counts as conducting when its collector current is above 1% of the cell's tail current. The tail is 5·I0 = 3.0 mA and the pull-downs add about 0.55 mA, so the cell draws 3.54 mA at tt, 27 °C and 3.7 V, and its area is 2933 µm² (232.8 µm by 12.6 µm). The cell keeps the name that the plan gives it.

Divider
~~~~~~~

fc_div2_1 is two mirror latches in one device table. The master is transparent while CK is low and the slave while CK is high, so Q takes its new value on the rising edge of CK. The slave's Q_N is the master's D and its Q the master's D_N, and the master's outputs M and M_N are the slave's data. The cell has no reset. It powers up in either state, and its Verilog model and Liberty view start with Q low.

.. table:: fc_div2_1 ports

   ======  =========  =====================================================
   port    direction  use
   ======  =========  =====================================================
   CK      input      clock, C-level, Q toggles on its rising edge
   CK_N    input      clock complement
   Q       output     half the clock frequency, C-level, the slave's output
   Q_N     output     complement of Q
   VB      input      tail bias from fc_bias_1
   ======  =========  =====================================================

Each latch has the devices of fc_latch_mirror_1 (section Mirror latch) with two values changed.

.. table:: fc_div2_1 devices that differ from fc_latch_mirror_1

   ==========  ===================================================  ===========================================
   device      size                                                 role
   ==========  ===================================================  ===========================================
   RL1, RL2    rppd 5 µm × 3.465 µm, about 194 Ω                    loads, 5% longer than the latch's
   RPD1, RPD2  rppd 1.5 µm × 9.3 µm, three in series, about 4.9 kΩ  follower pull-downs, about 0.55 mA each
   ==========  ===================================================  ===========================================

At 10 GHz a latch of the divider holds for 50 ps. When it starts to hold, its data-pair mirror T1 still carries part of the tail, because n1 is emptied only through the pull-down once F1's base has fallen, and the data pair, whose input has already changed, steers that current against the held output. With the latch's own values the divider's settled swing at tt and 10 GHz was 0.382 V in the mean of 200 samples, with σ 7.8 mV, against the window of 0.385 V to 0.508 V of div2_swing_sampled. Pull-downs of half the latch's resistance empty n1 sooner and add about 10 mV, and loads 5% longer add about 17 mV. The pull-downs also raise the toggle rate at ss from 20.9 GHz to 22.75 GHz, because the node of a mirror that turns off empties sooner. They raise the cell's current at tt, 27 °C and 3.7 V from 7.08 mA to 8.12 mA. The longer loads take about 20 mV of the data pairs' V_CE, whose least value is 0.324 V nominal and 0.307 V over 24 mismatch samples, at bcs, 125 °C and 3.885 V. The clock followers of a divider driven by another divider reach 1.386 V of V_CE and 1.391 mA, at wcs, −40 °C and 3.885 V (design review record, section Review of the divider's loads and pull-downs).

The clock lines set the layout. Each femtofarad on CK or CK_N costs the divider about 2 mV of its swing at speed at ss (design review record, finding G1), so the four clock followers stand together in the middle of the cell, each master follower beside the slave follower on the same clock line. The master's F2 stands beside the slave's F1 on CK, and the master's F1 beside the slave's F2 on CK_N. The two data pairs face them, the loads and hold pairs lie beyond, and the mirrors, emitter resistors and tail of each latch fill its end of the cell, the slave as the master's mirror image. The length goes onto n1 and n2 of each latch, which run from the middle to the mirrors across the latch's data section, and onto the links between the two data sections. The cell is 467.04 µm by 12.6 µm, 5885 µm².

Trunks that swing against each other on neighbouring tracks couple twice their capacitance. With the router's own tracks and the latch's values, the extraction put 40 fF on M, 52 fF on the slave's n1 and about half of each on such neighbours (M with M_N 18 fF, n1 with n2 19 fF, n1 with the mirror collector cd 22 fF), and the divider reached 0.290 V at ss and 22 GHz. The hand tracks keep a free track between n1 and n2 and between the mirror collectors and n1, and in the low band they alternate master and slave outputs (M, Q_N, M_N and Q from the bottom), which switch on different clock edges. The links then carry 19 fF to 23 fF and each n1 and n2 18 fF to 23 fF, and the divider with the latch's values reached 0.314 V at ss and 22 GHz and 0.332 V at 20 GHz. These are runs of benches/fc_div2_1_toggle.sp at 60 cycles of 100 points on the extracted cell of each layout. CK carries 3.46 fF of wiring and CK_N 3.37 fF beyond the follower bases, against the limit of 4 fF that tests/test_wiring.py holds on the extracted netlist.

The toggle rate is the highest input frequency at which the divider divides with half its differential peak-to-peak at least 0.324 V in every judged output period, the criterion of the speed study. followerclock/toggle.py runs benches/fc_div2_1_toggle.sp for signoff as the command of the bench div2_toggle, once for each corner. The divider is loaded by the clock inputs of a second extracted fc_div2_1 and 50 µm of Metal3 pair with a free track between its lines, and clocked by a sine at the least static swing of 0.405 V. The search runs every point of a fixed list (4 GHz to 36 GHz in steps of 4 GHz, to 48 GHz at ff), then six halvings above the highest passing point, at 0.324 V and again at 0.405 V on the same runs, and prints both figures with the list points that fail under each. A run has 20 input cycles, of which the last 10 are judged, at 32 points a cycle and at most 5 ps a step. tests/test_toggle.py holds it to a run of 60 cycles at 100 points at ss and 20 GHz within 2 mV. At ss the search runs fmax again at four times the points a cycle with reltol 1e-4, which must agree within 2 mV, and at 0.9 and 1.1 times fmax, where the divider must pass and fail. With both clock inputs held at their mid level the two latches are half open and the loop oscillates, and the frequency of that output is printed as the self-oscillation frequency. tests/test_toggle.py holds it at tt to a run at four times the points a cycle with reltol 1e-4 within 2%.

.. table:: Toggle rate of fc_div2_1

   ======  ==============  ==============  ==========================
   corner  fmax at 0.324   fmax at 0.405   self-oscillation
   ======  ==============  ==============  ==========================
   tt      29.63 GHz       20.25 GHz       15.90 GHz
   ss      22.75 GHz       14.13 GHz       11.63 GHz
   ff      35.81 GHz       24.31 GHz       21.11 GHz
   ======  ==============  ==============  ==========================

These are ``signoff run signoff/cml.toml`` on commit 51b19c8. At ss the fine run at fmax gave 0.3248 V against 0.3244 V, and the divider gave 0.3487 V at 0.9 fmax and 0.2996 V at 1.1 fmax. No list point under fmax failed at either level.

benches/fc_div2_1.sp runs the divider at 10 GHz with the same load and VB from fc_bias_1 for the rows div2_divides, div2_divides_sampled and div2_swing_sampled, which share one run a sample. The supplies rise over 0.3 ns from 0 V while the clock rests high, so the master holds, and a differential current of 50 µA into M and M_N, which fades with the rise, tips the master towards M low. A few samples power up the other way, which the bench allows. The clock then runs seven cycles, stops high for half a cycle and runs again, so the second start finds the master in the other state. followerclock/div2.py judges each start over six cycles as the toggle search judges a point, and checks that the output's phase against the clock moves by one input period from the first start to the second. The clock is a sine at the cell's own swing of 0.44 V, the level at which every swing bench of the library drives its inputs. div2_toggle judges division at the least static swing over its list.

The settled level of an output in a half output period is its mean from 50% to 80% of that half period, where the next edge has not begun. swing_v is each output's mean settled high level less its mean settled low level, the lesser of Q and Q_N. The output never rests flat at 10 GHz, because the clock and the master's edges move both outputs by some tens of millivolts, so the settled swing lies under the static swing. The least half differential peak-to-peak of the same run is printed beside it and judged by the stretch row div2_half_sampled. A run takes 20 points a cycle, about 2.7 s on one core, and tests/test_div2.py holds it to a run of 100 points a cycle with 32 judged cycles a start within 2 mV.

.. table:: Division of fc_div2_1 at 10 GHz

   ======================  ============  ============  ============  ==================================
   figure                  tt            ss            ff            200 samples at tt, mean ± 3σ
   ======================  ============  ============  ============  ==================================
   divides                 1             1             1             1 in every sample
   swing_v                 0.4193 V      0.4024 V      0.4225 V      0.3896 V to 0.4435 V
   least_half_v            0.4386 V      0.4194 V      0.4416 V      0.4051 V to 0.4664 V
   ======================  ============  ============  ============  ==================================

These are ``signoff run signoff/cml.toml`` on commit 51b19c8. With the clock at the least static swing of 0.405 V, 200 samples gave swing_v from 0.3831 V to 0.4349 V, which misses the window by 1.9 mV (design review record, section Review of the divider's loads and pull-downs).

Clock mux
~~~~~~~~~

fc_mux2_1 is a two-level stack with the select on the lower level. The A pair (QA1, QA2) and the B pair (QB1, QB2) share the loads RL1 on Y and RL2 on Y_N, and the lower pair steers the tail to one of them: QSA, on S_N, selects A and QSB, on S, selects B, so Y = S ? B : A. The clock inputs are C-level and go straight to the upper bases. S and S_N go through the emitter followers FS and FSN one V_BE down onto the lower pair. The lower pair's emitters then sit two V_BE below VCC, so the level diode QL stands between them and the tail, whose collector sits at VCC − 3 V_BE like that of the stacked latch (design review record, finding R1).

.. table:: fc_mux2_1 devices

   ==========  ===================================================  ==========================================
   device      size                                                 role
   ==========  ===================================================  ==========================================
   QT, RE      npn13G2 Nx = 1, rppd 2 µm × 4.88 µm                  unit tail, I0 = 0.6 mA
   QL          npn13G2 Nx = 1                                       level diode
   QSA, QSB    npn13G2 Nx = 1                                       lower pair
   FS, FSN     npn13G2 Nx = 1                                       select followers
   RPD1, RPD2  rppd 0.5 µm × 9.3 µm, five in series, about 24 kΩ    follower pull-downs
   QA1 to QB2  npn13G2 Nx = 1                                       upper pairs
   RL1, RL2    rppd 2 µm × 5.38 µm, about 732 Ω                     loads
   ==========  ===================================================  ==========================================

The figures below are those of benches/fc_mux2_1.sp on the extracted cell, with VB from fc_bias_1, at tt, ss and ff over the grid of the specification.

* **Swing and pair headroom.** The conducting upper device runs at 0.6 mA per Nx with its base at VCC, so its V_CE is V_BE − ΔV. mux_vce_min therefore bounds the swing from above, and mux_swing from below. A load of 722 Ω (5.3 µm) left 19 mV above the least swing and 34 mV above the least V_CE. At 5.38 µm the swing lies between 0.430 V (ff, −40 °C, 3.885 V) and 0.450 V, and the least V_CE is 0.328 V (QA1, ff, 125 °C, 3.885 V), so each limit keeps about 25 mV.
* **Select followers.** Each pull-down carries 0.12 mA with its input high at tt, 27 °C and 3.7 V, and between 0.083 mA and 0.144 mA over the grid. The greatest conducting V_CE of the cell is that of a follower with its input low, V_BE plus the input swing, 1.309 V at ss, −40 °C and 3.885 V with inputs at the library swing of 0.45 V.
* **Tail.** QT keeps V_CE between 0.428 V (ss, −40 °C, 3.515 V) and 1.271 V (ff, 125 °C, 3.885 V), and carries at most 0.659 mA.
* **Off devices.** The emitters of the pair that is not selected float one small V_BE below its high input, so its device with the low input has a reverse V_BE of up to 0.13 V at 125 °C. In the selected pair the off device is forward biased, as in the latches. The greatest off V_CB is 0.835 V, on the lower device that is off.
* **Output node.** Each output carries two upper collectors and one load. The devices on Y_N are placed left of the loads and those on Y right of them, so that the two output trunks never run side by side. Extraction gives about 4.3 fF of wiring on each output, where a placement with the loads between the A and B pairs gave about 8 fF, almost half of it between Y and Y_N.

benches/fc_mux2_1_select.sp switches S once, from low to high, while A and B toggle at 1 GHz in antiphase, with the clock inputs of a mirror latch and 15 fF of channel wire on each output. The settling time is taken from the differential crossing of S to the moment Y − Y_N reaches the library's full swing at speed, 0.324 V, with the sign of the newly selected input. A settled output swings Y − Y_N between plus and minus ΔV, so this is the half differential peak-to-peak of the toggle-rate criterion. The time to 0.405 V is printed beside it for the datasheet. The table's figures are for a change from A to B. A change from B to A, with S falling, settles more slowly.

.. table:: Select settling on the extracted cell

   ======  ================  ================
   corner  to 0.324 V        to 0.405 V
   ======  ================  ================
   tt      48.5 ps           78.2 ps
   ss      61.6 ps           97.2 ps
   ff      40.0 ps           69.5 ps
   ======  ================  ================

Stacked latch
~~~~~~~~~~~~~

fc_latch_stack_1 follows Digital Integrated Circuits, lecture 20 (stacked ECL D flip-flop, slide time 24:31). The data pair QD1, QD2 and the hold pair QH1, QH2 form the upper level, with their collectors on the load nodes y and y_n. The clock pair QC1, QC2 forms the lower level and steers the unit tail QT into the data pair while CK is high and into the hold pair while it is low. The output followers FQ1 and FQ2 take y and y_n down one V_BE to Q and Q_N. D and D_N arrive at E-level from the output followers of the stage before, and the hold pair takes its bases from the latch's own output followers, so both upper pairs have E-level bases. The clock followers FC1 and FC2 shift CK and CK_N one V_BE further down onto the clock pair, and their collectors hang under the level diode DC, so their V_CE is V_BE + ΔV rather than 2 V_BE + ΔV (design review record, finding R2). The tail sits three V_BE under VCC and needs no level diode.

.. table:: fc_latch_stack_1 devices

   ==========  =================================================  ====================================
   device      size                                               role
   ==========  =================================================  ====================================
   QT, RE      npn13G2 Nx = 1, rppd 2 µm × 4.88 µm                tail, one unit source, I0 = 0.6 mA
   QC1, QC2    npn13G2 Nx = 1                                     clock pair
   QD1, QD2    two npn13G2 Nx = 1 each                            data pair
   QH1, QH2    two npn13G2 Nx = 1 each                            hold pair
   RL1, RL2    rppd 2 µm × 5.65 µm, about 767 Ω                   loads
   FQ1, FQ2    npn13G2 Nx = 1                                     output followers
   RPQ1, RPQ2  rppd 0.5 µm × 9.3 µm, two in series, about 9.6 kΩ  output follower pull-downs
   FC1, FC2    npn13G2 Nx = 1                                     clock followers
   RPC1, RPC2  rppd 0.5 µm × 9.3 µm, two in series, about 9.6 kΩ  clock follower pull-downs
   DC          npn13G2 Nx = 1, diode-connected                    level diode over the clock followers
   ==========  =================================================  ====================================

The values follow from the swing window and from the rows of the specification.

* **Swing.** Every upper device and output follower runs at about 0.3 mA per Nx, so the window of 0.385 V to 0.508 V applies. R_L is 767 Ω for ΔV = 0.45 V at the centre of the window, and the extracted cell gives 0.452 V at tt, 27 °C and 3.7 V and 0.442 V to 0.464 V over the corner grid (``signoff run signoff/cml.toml`` on commit c3a05eb, which gives the other figures of this list too). The conducting upper device has V_CE = 2 V_BE − ΔV. The output follower with its output low has V_BE + ΔV, which is the greatest conducting V_CE of the cell, 1.342 V on FQ2 at ss, −40 °C and 3.885 V against 1.4 V.
* **Offset.** Each side of the data pair is two parallel npn13G2 at 0.3 mA each, because the kit draws one area factor per instance. The row stack_offset_sampled gives −12.9 mV to 12.4 mV at 125 °C and −9.7 mV to 9.3 mV at 27 °C, inside ±15 mV.
* **Clock path.** The clock pair runs a single device a side at 0.6 mA per Nx, since its offset is judged by no row and its V_BE only moves the tail's headroom by about 18 mV. The clock followers carry 0.12 mA to 0.23 mA and the output followers 0.21 mA to 0.31 mA over the grid, from their pull-downs. DC carries both clock followers' current.
* **Tail.** The tail has the least V_CE of the cell, 0.446 V at ss, −40 °C and 3.515 V against 0.3 V.

Each parallel group is drawn as instances of Nx = 1, and no device of the cell is drawn with Nx = 2. The extraction of ``signoff extract`` rebuilds parallel emitters on the same nets as one device when their count equals an Nx that the schematic uses. A first drawing with an Nx = 2 hold pair turned each two-instance data-pair side into one Nx = 2 device, with one mismatch factor. Its sampled offset had a σ of 4.45 mV at 27 °C against 3.16 mV now, and one sample at 125 °C lay at −19.2 mV. tests/test_cells.py keeps every cell clear of that case.

The cell draws 1.52 mA at tt, 27 °C and 3.7 V, of which the tail is 0.6 mA and the four followers the rest. Its pins are E-level. The testbenches set the E-level high one V_BE under VCC, with V_BE of npn13G2 at 0.3 mA on the typical HBT corner fitted over temperature to the V_BE table of the supply study, so the inputs track temperature but sit about 10 mV off the true level at the wcs and bcs corners. A reference follower in the testbench would track the corner too, but with one in the deck a few mismatch samples at 125 °C found no operating point in ``signoff run`` (sample 92 of stack_offset_sampled at 125 °C, and sample 84 of stack_swing_sampled_low). The logic check of ``signoff run`` drives fixed levels instead (VCC − 0.85 V high and 0.405 V below that) and judges the outputs between VCC − 1.17 V and VCC − 0.96 V, which holds over the V_BE of the tt, ss and ff corners.

Device primitives and rules
---------------------------

followerclock/rules.py holds every rule value that the generators use, each under its name in the SG13G2 Layout Rules (for example M1.a, Cnt.b, NW.e), and the layer map, which gives every layer and purpose (drawing, pin, text and boundary) that a cell is drawn on. The primitives read only this file. The inner dimensions of npn13G2, which section 6.1 of the SG13G2 Layout Rules does not give, are read off the kit's own device and kept in the same file.

.. table:: Primitives

   ============  ============  ====================================================================
   primitive     parameters    notes
   ============  ============  ====================================================================
   npn13G2       Nx, 1 to 10   emitter 0.07 µm by 0.9 µm, in rows that can share one substrate ring.
                               Never rotated, because extraction loses a base that starts on a
                               slanted edge
   rppd, rsil    w, l, bends   drawn with EXTBlock where the kit needs it
   ptap1, ntap1  w, l          ptap1 ties VEE to the substrate, ntap1 is used only where a well
                               exists
   via stacks    layers, size  Cont to TopMetal1
   ============  ============  ====================================================================

Each primitive has a test that draws it at a few parameter values and compares it by XOR with the kit's device for the same parameters, so that a wrong rule value shows as a geometric difference. The resistors are drawn straight for now. The kit's rppd PCell fails for two bends, so there is no reference to compare a bent resistor with, and the item stays in signoff/pending. The primitives are the project's own code, and no kit cell or PCell output is written into a cell.

Row template
------------

.. list-table:: Row template
   :header-rows: 1
   :widths: 20 80

   * - item
     - value
   * - site
     - fc_site, 0.48 µm wide (the Metal2 pitch) and 12.6 µm high (30 tracks of 0.42 µm, the Metal1 and Metal3 pitch), class CORE, symmetry X and Y. A row cell is at least two sites wide
   * - VCC rail
     - Metal1 along the top edge, full width, 1.68 µm wide and centred on the edge
   * - VEE rail
     - Metal1 along the bottom edge, full width, 1.68 µm wide and centred on the edge, with a ptap1 0.78 µm high under it that stops 0.24 µm inside each side edge
   * - VB track
     - Metal3, 0.5 µm wide, centred 1.68 µm above the bottom edge, full width. No other Metal3 lies on that track in any cell
   * - signal pins
     - Metal2, on the 0.48 µm column grid, on a column that holds no other Metal2, so that a router reaches the pin from the top and the bottom edge
   * - channels
     - the low band from the resistors' lower heads to the npn13G2 bases (Metal1 tracks at 2.1 µm to 4.62 µm), and the high band from the collectors to the VCC rail (8.4 µm to 11.34 µm)
   * - internal wiring
     - Metal1 trunks on the 0.42 µm track grid and Metal2 branches on the 0.48 µm column grid, and Metal3 away from the VB track

Rows flip about the rails, so neighbouring rows share VCC or VEE. Because the rails straddle the cell edge, a flipped row takes the other half of the rail. The VB track lies at the same height in every cell, so abutted cells join it like a rail. The limits of the two channels are constants of followerclock/row.py. Rail width, strap pitch and the length of a VB section follow the tail-error budget.

How a cell is drawn
-------------------

A cell is described by its device table in followerclock/cells/CELL.py. Each entry gives a device's name, its primitive (npn13G2, rppd or rsil), its size (Nx, or w and l) and its nets by terminal, exactly as the hand-written schematic cells/CELL/CELL.spice has them. A test compares the table with the schematic, and neither is generated from the other. The module also states the cell's ports with their directions, and the schematic carries the same directions on a ``*.PININFO`` line under ``.subckt``.

The placement choices are few: the order of the devices, which npn13G2 share one substrate ring, and, where a cell needs it, the channel or track of a net, set by hand with a one-line reason. followerclock/place.py places the devices from left to right in table order on the row template. A resistor is a vertical strip centred on the 0.48 µm column grid, and each run of npn13G2 between resistors shares one substrate ring, unless the rings are given by hand. An emitter resistor can therefore stand next to its transistor.

Short connections are drawn with the devices. Series resistor segments are joined by Metal1 straps between neighbouring heads, a diode-connected npn13G2 gets a base-collector strap, and a resistor head next to a rail is joined to the rail on Metal1. A net on a single terminal is left unwired, and lvs holds the schematic to it.

Every other net is wired by the channel router in followerclock/route.py, in the two channels of the row template. Trunks are Metal1 on the 0.42 µm track grid and branches are Metal2 on the 0.48 µm column grid. A net with an end inside or beyond a band (a resistor head) takes that band. Any other net takes the band that most of its collectors (high) or bases (low) face, and the high band on a tie, because the low band also carries the drops to VEE and VB. A collector that must go down, or a base that must go up, reaches its branch on a Metal1 jog beside the emitter's Metal2. The router gives each net a track by the left-edge method with a vertical-constraint graph, and keeps clear of resistor heads that reach into a band. VEE, VCC and VB are not channel nets. Their branches go straight to the rail or to the Metal3 VB track. The router stops, naming the nets concerned, on any of these:

* a cyclic vertical constraint
* a channel too narrow for its tracks
* a pin off the column grid
* an empty net

A signal port gets one more branch, from its net's trunk to the far edge of its band, on a free column near the net's other branches, and that branch carries the Metal2 pin shape and label. Every inner net that has a trunk carries its schematic name as a Metal1 label on the trunk, so that extraction names it and a bench can probe it, even where parallel devices make the match ambiguous. Such labels lie on no pin shape and do not appear in the LEF view.

The LO-chain block routes the channels between rows with the same code, on Metal3 trunks and Metal2 branches.

Cell views
----------

.. list-table:: Cell views
   :header-rows: 1
   :widths: 18 37 45

   * - view
     - path
     - made by
   * - device table
     - followerclock/cells/CELL.py
     - by hand, with ports, placement choices and their reasons
   * - schematic
     - cells/CELL/CELL.spice
     - by hand with a ``*.PININFO`` line, never derived from the layout or the device table
   * - layout
     - build/gds/CELL.gds
     - ``make cells`` through followerclock/place.py and followerclock/route.py with gdstk, never committed
   * - extracted netlist
     - build/extracted/CELL.spice
     - ``signoff extract``
   * - LEF abstract
     - lef/CELL.lef, lef/fc_site.lef
     - generated from the layout, committed, rebuilt in CI
   * - Verilog model
     - cells/CELL/CELL.v
     - behaviour by hand, specify delays generated from Liberty
   * - Liberty
     - lib/followerclock_CORNER.lib
     - project characteriser, committed, rebuilt in CI
   * - testbenches
     - benches/CELL.sp, benches/CELL_SUFFIX.sp
     - by hand
   * - datasheet
     - doc/datasheet.rst
     - generated from the characterisation run that it names

Characterisation and datasheet
------------------------------

The characteriser runs ngspice on build/extracted/CELL.spice from ``signoff extract``, one thread per ngspice run and a fixed number of workers, each with its own run folder. It writes Liberty tables over a 5 by 5 grid of input transition and output load, setup and hold of the latches on a 3 by 3 grid with searches of at most 10 steps, pin capacitances, switching energy, and the static power that CML burns as leakage. Delays are taken at the differential crossing, which equals the single-ended 50% points of the stated swing because the tail fixes Q + Q_N.

The datasheet lists swing, supply current, delay, maximum toggle rate, area and power per cell at each corner. The maximum toggle rate is the highest input frequency at which the divide-by-2 still divides with full swing, found by a bounded sweep. The nearest kit cells stand in the same table, measured by CMOS variants of the same benches. A kit cell runs on its own 1.2 V with rail-to-rail drive and 50% thresholds, with the same input edge, load and measurement definitions, from its own extracted netlist. The kit latch is sg13g2_dlhq_1, the kit mux is sg13g2_mux2_1, and the kit divide-by-2 is two sg13g2_dlhq_1 and an sg13g2_inv_1.

Until the characteriser exists, the Liberty views carry the area from the LEF abstract, the static power of each cell as its leakage, the latch function of fc_latch_mirror_1 and fc_latch_stack_1, the mux function of fc_mux2_1, and the flip-flop function of fc_div2_1 (clocked on CK, next state Q_N). The static power is the supply current at a legal state, with VB from a bias cell on a supply of its own, so that the bias cell's power stays in its own view.

Blocks
------

The LO-chain block (blocks/lo_chain) is the product. It chains the reference mux, the clock gate, the clock buffer, the divide-by-2 and the divide-by-4. The project's placer puts the cells on the fixed pitch in rows, and the channel router wires them in the channels between rows, with trunks on Metal3 and branches on Metal2, the two lines of a differential pair of equal length on tracks with one free track between them, and no channel on the VB track. By the kit's Magic extraction rules a Metal3 trunk has about 0.065 fF/µm to the substrate, and about 0.2 fF/µm to a neighbour on the next track but only 0.063 fF/µm with a free track between. The opposite swings of a pair double the coupling, so neighbouring tracks would load each line with about 0.47 fF/µm against 0.19 fF/µm. A divide-by-2 of the mirror latch whose output carries 50 µm of a pair on neighbouring tracks falls short of full swing at speed at 22 GHz at ss (design review record, finding P1). The clock buffer stands between the mux and the divide-by-2, because the mux cannot drive the divider's clock inputs and a channel wire at 22 GHz (finding P3). It writes GDS and DEF. signoff/lo_chain.toml signs the block off as kind analog, with DRC, LVS against the hand-written blocks/lo_chain/lo_chain.spice, extraction with wire resistance, and spec rows that show correct division after extraction at tt, ss and ff. Those rows also measure the swing of every cell and judge the least and the greatest, so the rail and VB drops are judged on the real wiring.

The every-cell block (blocks/every_cell) is a Verilog netlist that uses every row cell. flow/openroad holds the OpenROAD scripts that place it on fc_site rows, build the VCC and VEE grid and route it, and a KLayout script streams it to GDS. Its DEF and GDS feed the ``routed`` check of signoff/cml.toml.

Verification
------------

signoff/cml.toml configures the cell library and includes signoff/cml.limits.toml, the specification, which holds the kind (cells), the kit (ihp-sg13g2), the corners, limits, goals and spec rows. signoff/lo_chain.toml configures the block and includes its own limits file. CI (.ci/run) rebuilds everything from source, runs the tests and ``signoff run`` whole on both, and fails when either fails. Only a run whose last line is ``SIGNOFF PASS`` is signed off. What is not met stands as a row in signoff/pending with its reason, and CI prints that list.

The project's own benches (swing, swing balance between the transparent and hold states, offset, V_CE, toggle rate, division) are ``[[bench]]`` entries with spec rows. The project writes no check that signoff makes. Its own measurements are product code with tests at each limit.

Bench decks are named after their cell, and the bench names in signoff stay as they are. Decks of later cells follow the same pattern (benches/fc_latch_mirror_1.sp, benches/fc_latch_mirror_1_offset.sp and so on).

.. list-table:: Testbenches
   :header-rows: 1
   :widths: 32 14 54

   * - deck
     - bench
     - runs
   * - benches/fc_bias_1.sp
     - bias
     - fc_bias_1 with a full section of 24 unit sources, collectors held at 1.1 V
   * - benches/fc_bias_1_load.sp
     - bias_load
     - one fc_bias_1 with one unit source and one with 24
   * - benches/fc_bias_1_start.sp
     - bias_start
     - power-up from 0 V with a 1 µs and a 100 µs ramp, then a 50 µA load step with a 1 ns edge on VB. Each VB line carries 24 unit sources and 2 pF of added capacitance, far more than the drawn wiring, which puts 85.5 fF on VB for one of each extracted row cell. On the drawn wiring alone, a much faster step fails bias_step_overshoot, because the helper QH answers through its high-impedance base node CP and the output impedance of VB rises with frequency. With a 10 ps edge and only the 85.5 fF of wiring, V_B overshoots by 22.3% to 26.6% at −40 °C at tt, ss and ff (ngspice on the extracted fc_bias_1 with 24 unit sources, not kept as a bench). The supplies' DC values are 0 V, because ngspice starts a transient from the DC values and not from the ``pwl`` at time 0
   * - benches/fc_latch_mirror_1.sp
     - latch_mirror
     - fc_latch_mirror_1 with VB from fc_bias_1, walked through six logic states by a DC sweep; followerclock.latch reads the node voltages and currents and prints the swing, balance and device figures
   * - benches/fc_latch_mirror_1_offset.sp
     - latch_mirror_offset
     - the transparent latch, offset of D by a DC sweep of D against D_N
   * - benches/fc_latch_mirror_1_divider.sp
     - none
     - a divide-by-2 of two fc_latch_mirror_1 with the clock inputs of a second divider and a channel wire on its output, for the speed study; followerclock.divider judges division and swing at speed
   * - benches/fc_latch_mirror_1_divider_mux.sp
     - none
     - the same divider clocked by fc_mux2_1 over a channel wire, for the speed study
   * - benches/fc_latch_mirror_1_output.sp
     - none
     - the output time constant of a transparent fc_latch_mirror_1 with a divider slave's load, by its AC pole and by a small step, for the speed study
   * - benches/vbe.sp
     - none
     - V_BE of npn13G2 at 0.3 mA and 0.6 mA per Nx, and at 0.8 mA for the mirror latch's data pair, for the supply study
   * - benches/mismatch.sp
     - none
     - one npn13G2 and two rppd ratios under the mismatch sections, for the supply study

Corners
~~~~~~~

.. table:: Corners

   ======  =======  =============  =======  ======  ================
   corner  process  HBT, res, cap  V_S      temp    used by
   ======  =======  =============  =======  ======  ================
   tt      tt       typ            3.7 V    27 °C   cells, lo_chain
   ss      ss       wcs            3.515 V  125 °C  cells, lo_chain
   ff      ff       bcs            3.885 V  −40 °C  cells, lo_chain
   ======  =======  =============  =======  ======  ================

The process column names the MOS section that is loaded with the HBT, resistor and capacitor models. Every headroom, swing and V_CE row runs at ``at = {temp = [-40, 27, 125], vdd = [3.515, 3.885]}`` at each of its corners, so the coldest lowest-supply point and the hottest highest-supply point are both judged. Swing rows have a minimum and a maximum. Liberty is written for all three corners.

Sampled rows
~~~~~~~~~~~~

Sampled rows run 200 fixed-seed samples, with decks on a 5 ps step. The specification fixed the yield before the first sampled run. Latch offset must have mean ± 3σ within its limit and swing must have mean ± 3σ inside its window, which is a 99.87% yield on each side for a normal spread. Latch offset is found by a DC sweep and is signed, with symmetric limits. The swing rows take VB from fc_bias_1 in the bench.

.. list-table:: Sampled rows
   :header-rows: 1
   :widths: 38 10 22 30

   * - rows
     - corner
     - point
     - judged
   * - bias_vre_sampled
     - tt
     - 27 °C, 3.7 V
     - V_RE of a unit source under fc_bias_1
   * - mirror_swing_sampled, stack_swing_sampled
     - tt
     - 27 °C, 3.7 V
     - latch swing inside the window at 0.3 mA per Nx
   * - mirror_swing_sampled_high, stack_swing_sampled_high
     - ss
     - −40 °C, 3.515 V
     - latch swing inside the window
   * - mirror_swing_sampled_low, stack_swing_sampled_low
     - ff
     - 125 °C, 3.885 V
     - latch swing inside the window
   * - mirror_offset_sampled, stack_offset_sampled
     - tt
     - 27 °C and 125 °C
     - latch offset
   * - div2_divides_sampled, div2_swing_sampled, div2_half_sampled
     - tt
     - 27 °C, 3.7 V
     - every sample divides, the divider's settled swing, and its least half differential peak-to-peak (a stretch row)

Division under mismatch is sampled on fc_div2_1 only, and lo_chain is simulated unsampled at its three corners. The three divider rows share one run a sample. div2_half_sampled is the library's own row, in signoff/cml.added.limits.toml beside the locked file, and gates nothing.

The _high and _low rows were placed where the swing was taken to be greatest and least. The bias runs of the supply study put the greatest V_RE at wcs, 125 °C and 3.885 V and the least at bcs, 125 °C and 3.515 V, so the true corner ends of the swing lie at those two points. The supply study judges the swing there with the sampled spread of fc_bias_1. The locked specification has no latch rows at those points, which stands as an open item in signoff/pending.

Operating points and run limits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

fc_bias_1 has one state, and it settles from any supply ramp, but a bare operating point of it finds no solution for a few mismatch samples at 125 °C (1 to 7 of 200 at every grid point tried, design review record, finding B3). Sample 10 at wcs, 125 °C and 3.515 V ran for more than 60 s in ngspice's fallbacks without a result. Every deck that holds fc_bias_1 therefore reaches its operating point by a DC sweep of the supply from 0 V in sixteen equal points, in which each point starts from the solution of the one before. The supply is an E source that follows a node POWER, and the sweep takes POWER from 0 to 1 in steps of 0.0625, which are exact in binary, so the last point lies exactly at the corner's supply. The figures are read at that point, and device probes, which return the state of the last point, need no index. The static supply current of the Liberty views uses the same ramp. Where both methods solve, the figures of the ramp equal those of the operating point within 1 µV. Eight points were too coarse at bcs and 125 °C, where some points fell back to gmin stepping and a run took up to three times the iterations.

The latch benches put the ramp in the first sixteen points of their own sweep, before STEP = 0, and scale every input level with POWER so that no junction is driven above an unpowered rail. Their levels are B sources with ``pwl`` of STEP and not E-source tables, because ngspice rounds every corner of a table and overshoots past it (0.1% 0.2 after a corner), which would leave a read point short of its level. The state sweep of benches/fc_latch_mirror_1.sp moves in steps of 0.1 and reads each state one point after the edge that sets it. A D edge against the held state takes four points, a clock edge eight, and a D edge that flips the transparent latch twelve. With four points on a clock edge the held latch settled on its balanced solution at bcs and 125 °C, and with eight on a flipping edge a few samples fell back to gmin stepping.

The first point of a ramp has every source at 0 V, and Newton from ngspice's junction defaults fails there on every run (the self-heating limiter receives NaN), so the ramp decks set ``noopiter`` and go straight to gmin stepping. That point still takes about 240 of the roughly 700 iterations of a latch run.

Every ngspice run is bounded by counts, so that its outcome does not depend on the speed of the machine. Each bench deck states them on its second line, and the project's runner writes the same counts into every deck that it composes:

.. table:: Run limits

   ==========  =====  ================================================================
   option      value  bounds
   ==========  =====  ================================================================
   itl1        100    Newton iterations of an operating point
   itl2        50     Newton iterations of a DC sweep point, a gmin step or a source step
   itl4        100    Newton iterations of a time point
   gminsteps   1      ngspice's adaptive gmin stepping, which stops after a bounded
                      number of tries
   srcsteps    1      ngspice's adaptive source stepping, likewise
   ==========  =====  ================================================================

The project's runner keeps a time-out only as a guard against a hung ngspice, at 120 s, and a run that reaches it fails with its bench and corner in the message. ngspice's last fallback, the transient operating point, reports success on a state that need not be settled, so the runner also fails a run whose log shows it.

Faults
~~~~~~

Each fault is a ``[[fault]]`` entry whose patch starts with a line saying that it is a deliberate test bug, and it is added with the part that it tests.

.. list-table:: Faults
   :header-rows: 1
   :widths: 28 42 30

   * - fault
     - planted as
     - caught by
   * - a wrong rule value
     - Rppd.c raised in followerclock/rules.py (rule_value)
     - the XOR test of the primitives
   * - clock and data swapped on the latch, in the layout
     - the device table of fc_latch_mirror_1 puts CK on the data pair and D on the clock followers, the schematic stays (clock_data_swap_layout)
     - lvs
   * - clock and data swapped on the latch, by design
     - the same swap in the schematic, with the device table following it (clock_data_swap_schematic)
     - logic
   * - mirror diode strap dropped
     - the placer leaves out the base-collector strap of D1 (mirror_diode_strap_dropped)
     - lvs
   * - mirror diode connection cut
     - the collector of D1 on a net of its own, in the schematic and the device table together (mirror_diode_cut). T1 then takes more of the tail and the swing rose to 0.526 V to 0.544 V in ``signoff run signoff/cml.toml`` on ae74ea6
     - the row mirror_swing
   * - one tail device's Nx changed so that its pair is unbalanced
     - every T1 instance from Nx = 1 to Nx = 2, each with a second RM for its second finger, device table and schematic together (tail_nx_unbalanced). T1's share goes from 4/5 to 8/9 of the tail, and the swing balance reached 10.92% in the same run
     - the row mirror_swing_balance
   * - divider feedback from the wrong output
     - the master of fc_div2_1 takes its D from the slave's Q and its D_N from Q_N, in the schematic and the device table together (div2_feedback_from_q). The divider then holds its state, and in ``signoff run signoff/cml.toml`` on 51b19c8 12 of 24 logic steps differed at tt, with Q at 3.236 V where the model says 1
     - logic
   * - router short between the bias track and a clock line
     - patch to the channel router
     - lvs of lo_chain

Budgets
-------

.. list-table:: Budgets
   :header-rows: 1
   :widths: 25 75

   * - budget
     - value
   * - CI wall time
     - 60 minutes on a 2-core machine for build, characterisation, both blocks, both signoff runs with faults, and the tests. .ci/run prints each stage's time
   * - cost per run
     - each stage is budgeted as runs × measured seconds a run ÷ cores. A sampled run may take at most 1 s on one quiet core, because the locked rows run their bench 200 times at every sampled point
   * - characterisation
     - 5 by 5 delay grid, 3 by 3 constraint grid, at most 10 steps a search, a fixed number of runs a stage, at most 10 CPU minutes a sequential cell at three corners
   * - tail error
     - (ΔV_EE + ΔV_VB)/V_RE + ΔV_H/V_RE + 1/(β + 1) + ε_bias, total stated by the supply study and inside the ΔV window
   * - current density
     - at most 1.5 mA per Nx below V_CE = 2 V
   * - cell height
     - one height, 12.6 µm, for every cell

CI time
~~~~~~~

The seconds a run below are medians of seven runs (three for bias_start) on one pinned core of the CI machine, an 8-core Xeon at 2.0 GHz in a shared virtual machine, timed as whole processes. A spec run is signoff's own deck for that bench and point, taken from the run folder of ``signoff run signoff/cml.toml``, with the post script where the bench has one. A study run is the deck that the supply study composes. The speed of this machine drifts by about 30% over an hour, so a figure is good to that. CPU-s is runs × seconds a run, and the 2-core column divides it by two.

.. table:: Runs of the spec check

   ========================================  =====  =========  =====  =======
   bench and points                          runs   s a run    CPU-s  2 cores
   ========================================  =====  =========  =====  =======
   bias, corner grid                         18     0.67       12     6
   bias, sampled at tt                       200    0.53       106    53
   bias_load, corner grid                    18     0.92       17     8
   bias_start, tt, ss and ff at the four     12     13         156    78
   temperature and supply ends
   latch_mirror, corner grid                 18     1.30       23     12
   latch_mirror, sampled at tt               200    1.37       274    137
   latch_mirror, sampled at ss, −40 °C,      200    1.05       210    105
   3.515 V
   latch_mirror, sampled at ff, 125 °C,      200    1.31       262    131
   3.885 V
   latch_mirror_offset, three corners        3      0.94       3      1
   latch_mirror_offset, sampled at 27 °C     200    0.98       196    98
   latch_mirror_offset, sampled at 125 °C    200    0.98       196    98
   latch_stack, corner grid                  18     0.74       13     7
   latch_stack, sampled at tt                200    0.96       192    96
   latch_stack, sampled at ss, −40 °C,       200    0.76       152    76
   3.515 V
   latch_stack, sampled at ff, 125 °C,       200    0.92       184    92
   3.885 V
   latch_stack_offset, three corners         3      0.53       2      1
   latch_stack_offset, sampled at 27 °C      200    0.64       128    64
   latch_stack_offset, sampled at 125 °C     200    0.66       132    66
   mux2, corner grid                         18     0.91       16     8
   mux2_select, three corners                3      8.3        25     12
   div2, three corners                       3      2.66       8      4
   div2, sampled at tt                       200    2.66       532    266
   div2_toggle, three searches, one fine     72     5.2        390    195
   run at four times the points at ss
   total                                     2586              3229   1615
   ========================================  =====  =========  =====  =======

The divider's rows were timed on commit 51b19c8 with the run folders of ``signoff run signoff/cml.toml`` on that commit, on one pinned core while the machine carried a load of about 2: a div2 run with its post script 2.66 s (median of seven), and a toggle run 5.2 s at ss and 20 GHz, 4.9 s at 4 GHz and 5.4 s for the free-running run (medians of five). The searches made 22 runs at tt and 25 at ss and ff, among them the free-running run and, at ss, the fine run at fmax, which costs about four short runs. The divider's runs come to about 465 s on 2 cores, inside their share of 600 s. A div2 run costs more than the 1 s a sampled run of the budget (open item plan:budget:div2_sample_cost).

The sampled rows of latch_mirror and latch_mirror_offset were timed again on the divider-speed latch, with the run folders of ``signoff run signoff/cml.toml`` on that design, on one core of a quiet machine. The rows of fc_latch_stack_1 and fc_mux2_1 were timed on commit c3a05eb in a later session than the first rows, with the run folders of ``signoff run signoff/cml.toml`` on that commit, while .ci/run ran on two other cores. In that session the tt sample of latch_mirror took 0.96 s against the 1.35 s above, so the machine ran about 30% faster then, and the two sets of rows compare only within that drift.

.. table:: Runs of the supply study, inside the tests

   ========================================  =====  =========  =====  =======
   bench and points                          runs   s a run    CPU-s  2 cores
   ========================================  =====  =========  =====  =======
   vbe, three HBT corners and temperatures   9      0.08       1      0
   fc_bias_1 bias, corner grid               18     0.39       7      4
   fc_bias_1 bias_load, tt                   1      1.1        1      1
   mismatch, sampled at tt                   200    0.04       8      4
   fc_bias_1 bias, sampled at the two        400    0.34       136    68
   corner ends of V_RE
   fc_latch_mirror_1, corner grid and V_S    19     0.78       15     7
   fc_latch_stack_1, corner grid and V_S     19     0.56       11     5
   latch supply sweeps, wcs at −40 °C        2      1.16,      2      1
                                                    0.87
   latch delays, tt at 27 °C                 2      4.0, 2.7   7      3
   total                                     670               188    94
   ========================================  =====  =========  =====  =======

The rows from fc_latch_stack_1 down were timed on one pinned core while the machine carried a load of about 9 on its 8 cores, so they read high. tests/test_latches.py also runs the stacked latch's delay deck once at a quarter of its step, about 5 s, and tests/test_speed.py runs the speed study's divider at tt and 22 GHz once, about 50 s. tests/test_toggle.py runs a long divider run and a fine free-running run once against the short ones, 34 s and 26 s on one core, and tests/test_div2.py a long division run, 30 s. tests/test_benches.py runs every cell bench once at tt and two benches again from three changed copies, 12.9 CPU-s and 9.1 s on two cores (farm-bench, median of three runs pinned to two cores on d006a6c's code). The speed study itself (supply study, section Divider speed) is not run in CI. It makes 203 divider runs of 30 s to 60 s each and three AC and step runs, about 30 minutes on seven cores, and CI reads its committed figures and checks that their recorded parameters and points are the study's own.

The study reads bias_vre_sampled at tt and mirror_offset_sampled at 27 °C from the sign-off run's report instead of running them again (400 runs), so .ci/run signs off before it tests. Its runs load no MOS models, which took about 0.2 s of the 0.3 s that ngspice needs to start a run of the latch.

.. table:: Stages of .ci/run

   ==========================  ===========================================  =======  =======  =======  =======  =======  =======
   stage                       contents                                     8030a36  8030a36  c3a05eb  539cbc1  d006a6c  fde6ab7
                                                                            2 cores  8 cores  2 cores  2 cores  2 cores  2 cores
   ==========================  ===========================================  =======  =======  =======  =======  =======  =======
   install                     apt and pip                                  23       13       12       13       11       9
   build                       cells, LEF, extraction, Liberty              10       7        10       11       7        9
   route                       every-cell block with OpenROAD               15       10       10       11       6        10
   signoff                     every check of signoff/cml.toml              1096     410      1330     1450     938      1656
   of it, spec                 the runs in the first table                  936      260      1190     1319     829      1446
   of it, faults               the planted faults                           157      147      138      130      108      207
   test                        the tests, the supply study among them       118      118      133      185      125      196
   total                                                                    1262     558      1495     1670     1087     1880
   ==========================  ===========================================  =======  =======  =======  =======  =======  =======

Each 2-core column is .ci/run on a clean clone of its commit with an empty HOME, pinned to two cores with taskset. The 8-core column is commit 8030a36 without the pin. Commit 8030a36 had fc_bias_1 and fc_latch_mirror_1 (313 tests), commit c3a05eb adds fc_latch_stack_1 and fc_mux2_1 (383 tests), and commit 539cbc1 has the divider-speed mirror latch and the speed study (413 tests, among them one divider run of about 50 s). Commit d006a6c runs the same benches and rows and adds the run of every cell bench at tt against its case (430 tests). Commit fde6ab7 adds fc_div2_1 with its division bench, its toggle search and its fault (486 tests, and seven faults against six). Its spec stage took 1446 s, against the 1615 s that the first table gives on 2 cores, while signoff's other checks shared the cores with it. By the table, the divider's runs take about 465 s of it. Its 1087 s against 1670 s is the machine's drift, not a saving: the spec runs took 829 s against 1319 s, so the machine ran about a third faster on that day, and the tables of seconds a run and the projection below keep the earlier speed. signoff runs its checks side by side, so the spec and fault times overlap the others and do not add up to the stage. The spec stage takes more than the first table's 1150 s because signoff's other checks share the two cores with it and the machine's speed drifts. On commit 3ed6be7, with the supply study running the sampled rows again, bias_start on a 10 ns step, the latch benches on steps of 0.05 and the every-cell route at 105 s, .ci/run took 1897 s pinned to two cores on a quiet machine.

The every-cell route took about 5 s with the bias cells alone and 105 s to 216 s once fc_latch_mirror_1 brought signal pins. Nearly all of it was the detailed router's pin access, which put an access point on every 0.48 µm track of the latch's full-width VB strip (367 of them) and tried each against every access point of the signal pins beside it, with a DRC run for each pair. The route script now gives the router only the bias cell's VB pin in each row and checks that the other VB strips meet it by abutment (blocks/every_cell/README.md), and the route takes about 10 s.

Projection
~~~~~~~~~~

The later pieces of the plan are projected from the same costs a run. A projection is an estimate until its piece lands and its runs are measured.

.. table:: Projection against 60 minutes on 2 cores

   ===============================================  =========  =======================================================
   piece                                            2 cores    basis
   ===============================================  =========  =======================================================
   today's CI, measured                             1880 s     the stages table, commit fde6ab7, with fc_div2_1
                                                               and its runs
   characteriser, sequential cells                  +900 s     10 CPU minutes a sequential cell at three corners,
                                                               for fc_latch_mirror_1, fc_latch_stack_1 and fc_div2_1
   characteriser, fc_mux2_1                         +150 s     its three data arcs and its select arc, about half a
                                                               latch's runs
   signoff arcs on the characterised cells          +200 s     about 100 CPU-s a cell for four cells, not measured
   faults of the new cells                          +100 s     today's seven take 207 s
   lo_chain, build and sign-off                     +960 s     placer and router about 60 s, and six RC-extracted
                                                               transients (division at tt, ss and ff, select rows)
                                                               at an estimated 300 s each
   total                                            4190 s     70 minutes, 10 minutes over the budget
   ===============================================  =========  =======================================================

The divider rows were projected at +183 s before the divider-speed latch, with a toggle point at about 5 s, and at +650 s after it. They came in at about 465 s by the first table: a toggle search of 22 to 25 runs of about 5 s a corner, and 200 sampled runs of 2.66 s. The stacked latch and the mux were projected at +581 s over the 1262 s of commit 8030a36 and came in at +233 s, because the stacked latch's sampled runs cost 0.6 s to 1.0 s rather than the mirror latch's 0.9 s to 1.35 s and the machine ran faster. The projection still does not fit. The largest costs left are the characteriser and the block's transients, and together they would have to fall by about 590 s. Capping the characteriser at 7 CPU minutes a sequential cell saves 270 s, and running the block's division rows at 150 s each saves 450 s.
