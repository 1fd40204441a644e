Plan changes
============

The library follows the followerclock architecture and its first design review. This page holds the changes that the project made to that plan after the second review of the plan, so that the cells, benches and specification can be checked against one text. Where this page and the architecture disagree, this page holds.

Library values
--------------

The supply study fixes the values below. Its derivation, with the runs that made each figure, is in the supply study document.

======================  ===========  ====================================================
value                   nominal      note
======================  ===========  ====================================================
supply V_S              3.7 V        ±5%, VEE at 0 V
swing ΔV                0.45 V       single-ended, C-level and E-level alike
unit tail I0            0.6 mA       one npn13G2 with Nx = 1
emitter drop V_RE       0.4 V        held by fc_bias_1 over supply and temperature
R_E                     667 Ω        rppd
R_L                     750 Ω        rppd, so ΔV = V_RE·R_L/R_E
sources on one VB line  at most 24   one VB section, see below
======================  ===========  ====================================================

The ΔV window of the first review is 0.44 V to 0.48 V for devices at 0.6 mA per Nx, which is narrower than the spread of the bias and the rails together. The upper pairs and the output followers of fc_latch_stack_1 therefore run at 0.3 mA per Nx (Nx = 2 at I0), where the window is 0.385 V to 0.508 V, and ΔV = 0.45 V sits near its centre. V_RE = 0.4 V rather than 0.3 V divides every millivolt of bias and rail error by 0.4 V, and the supply rises by 0.1 V to keep the stacked tail's V_CE between about 0.35 V and 1.33 V.

Bias driver
-----------

The swing is V_RE·R_L/R_E, so it holds only if V_B − V_BE of a unit source holds. A bias branch fed from VCC through a resistor makes V_RE follow V_S − 2 V_BE, which moves the swing by about ±0.05 V over the supply tolerance alone at −40 °C. fc_bias_1 therefore sets V_B from a fractional band-gap voltage and uses no reference branch from VCC.

.. table:: fc_bias_1 devices

   ==========  ============================================================================
   device      role
   ==========  ============================================================================
   RN          rppd from VCC to the top node T, the only path that depends on V_S
   QM, RA, RB  V_BE multiplier between T and VEE with RA/RB ≈ 1.42, so T ≈ 2.42 V_BE. QM is
               eight parallel npn13G2 of Nx = 1. RA is six rppd 2.74 µm by 9.3 µm, RB six 2.6 µm by 6.18 µm
   QP1, QP2    Widlar source fed from T through RIN, whose PTAT current out of the base
               node of QM adds IP·RA to T. QP1 is four parallel npn13G2 and QP2 sixteen,
               interleaved, so the emitter-area ratio is 4
   RC, DC      RC from T to the helper's base node CP carries the collector current of QM,
               so CP = T − IC·RC cancels the rise of V_BE(QM) with supply; DC keeps V_CE of
               QM under 1.4 V
   QH          beta helper, four parallel npn13G2 of Nx = 1, base on CP, emitter on VB
   DL1, DL2    level diodes over the collector of QH, Nx = 2 each, so that QH keeps V_CE
               above 0.3 V at −40 °C and −5%
   RPD         rppd pull-down from VB to VEE, about 2 kΩ, which sets the current of QH
   ==========  ============================================================================

V_B = CP − V_BE(QH), so V_RE of a unit source is (RA/RB − 1)·V_BE plus the PTAT term IP·RA, less IC·RC, plus the differences between the V_BE of QM, QH and the source. With the first-order temperature term nulled by RP, V_RE is about (RA/RB − 1)·V_G0′ − IC·RC, where V_G0′ ≈ 1.10 V is the V_BE of the kit's npn13G2 extrapolated to 0 K. A ratio of 1.25 would therefore give only about 0.17 V, and V_RE = 0.4 V needs RA/RB ≈ 1.42 with QM at eight instances. Every branch is fed from VCC through a resistor and no branch biases itself, so the cell has no zero-current state. A power-up bench ramps VCC from 0 V and shows that V_B settles at every corner.

The kit draws one Gaussian area factor (10% for one sigma) for every npn13G2 instance, whatever its Nx, and the factor scales the ohmic and high-injection terms of the device as well as I_S. One instance therefore moves its V_BE by about 2.7 mV for one sigma at 10 µA and by 4.5 mV at 0.6 mA, and only parallel instances average the spread. V_B carries the V_BE of QM with the gain 1 + RA/RB, the ΔV_BE of the Widlar pair with the gain RA/RP, the ratio RA/RB with the gain V_BE, and the V_BE of QH with unit gain. The first drawing of fc_bias_1 had one instance of each and ratio resistors 0.8 µm and 1.2 µm wide, and its V_B had a sigma of 15.2 mV over 200 seeds at tt. The ratio devices are therefore parallel instances, the Widlar pair has the area ratio 4, so that its ΔV_BE gains V_T·ln 4 and the gain RA/RP falls, and RA and RB are 2.74 µm and 2.6 µm wide. At a given resistance the rppd spread goes as 1/w, so doubling the width halves it. The unit source under the line adds its own 4.1 mV, which no change to the bias cell removes. The spread grows with temperature, so the corner ends of the swing are judged with the sampled spread at the grid points where V_RE is least and greatest, both at 125 °C, as the supply study's section on bias under mismatch shows.

The tail error of a far source gains two terms:

    ΔI/I = (ΔV_EE + ΔV_VB)/V_RE + ΔV_H/V_RE + ε_bias

ΔV_H = V_T ln((I_PD + N·I_B)/(I_PD + I_B)), with I_B = I0/β, is the rise of V_BE(QH) from one to N sources on the line, and ε_bias is the bias driver's own spread over supply, temperature and HBT and resistor corner, measured on its bench with the line fully loaded. Because ε_bias already holds the full-load shift, ΔV_H counts on the high side only, for a lightly loaded section. The (N + 1)/β term of a mirror-type reference does not apply, because V_B is set as a voltage.

VB sections
-----------

Bias cells on one VB track fight. The helpers can only source current, so the bias cell with the highest V_B sets the line and the others turn off. Every VB track is therefore cut into sections by a row cell fc_vbcut_1, which continues VCC, VEE and the signal grid but carries no Metal3 on the VB track. Each section holds exactly one fc_bias_1 and at most 24 unit sources, and its length follows from the VEE drop allowed for the rail share of the tail error. lo_chain measures the swing of every cell and judges the least and the greatest.

Followers
---------

A follower's output swings by ΔV, so the V_CE of a current source under it moves by ΔV as well. With a source under a follower the headroom is

    V_CE = V_S − k·V_BE − ΔV·(1 − s) − V_RE

where s is 1 with the output high and 0 with it low. At −40 °C, −5% and the output low, no count of level diodes keeps an E-level follower's source above V_CE,min while keeping it under 1.4 V at 125 °C, +5% and the output high. Every follower with a swinging output therefore uses an rppd pull-down to VEE. The pull-down is sized so that the follower's current stays between a quarter and twice its nominal current at both ends of the supply and temperature range, and its V_CE is V_S − V_out, which is at most 2 V_BE + ΔV below VCC for the E-level followers and is checked against 1.4 V in the stress table.

Mirror latch
------------

With CK high, D1 and T1 share the tail current, and only T1's half makes the swing, so the swing of a mirror-latch cell is (I0/2)·R_L and its load resistors are 1.5 kΩ, twice the library R_L. Without emitter resistors the split between D1 and T1 follows their area ratio, so a 10% area spread moves the swing by about 7% for one sigma. D1, D2, T1 and T2 therefore get rppd emitter resistors RM that drop about 0.15 V at I0/2, which divides the effect of a V_BE mismatch by (V_T + 0.15 V)/V_T, about 6. RM is drawn once per emitter finger, so a device of Nx = n has n resistors in parallel and the split still follows the drawn Nx. The residual split spread (about 1.15% for one sigma with the HBT and rppd terms together) goes into the mirror cells' swing budget. The tail's level diode is replaced by an rppd RLV that drops about 0.7 V at I0, so that the source keeps V_CE between about 0.45 V at −40 °C, −5% and 1.2 V at 125 °C, +5%. The fault that raises T1 to Nx = 2 then also halves T1's emitter resistance and moves the transparent-state current by far more than the 4% that the swing balance row allows.

Mismatch
--------

signoff's sampled rows load the kit's mismatch section of every model file, so each sample carries the rppd local spread as well as the npn13G2 area spread. For rppd 1 µm wide the ratio R_L/R_E has a sigma of about 1.5%, which is larger than the HBT term of a unit source (2.6 mV on 0.4 V). The load and emitter resistors of the latch cells are therefore drawn at least 2 µm wide, and the supply study names both terms in the swing budget.

Corners
-------

The cell library is judged at the three corners of the locked specification: tt (typical models, 3.7 V, 27 °C), ss (wcs HBT, resistor and capacitor models with the ss MOS section, 3.515 V, 125 °C) and ff (bcs models with the ff MOS section, 3.885 V, −40 °C). Every headroom, swing and V_CE row runs at −40 °C, 27 °C and 125 °C and at both supply ends at each of them. Liberty is written for all three.

Row cells added
---------------

==============  ==============================================  =====
cell            function                                         order
==============  ==============================================  =====
fc_vbcut_1      end of a VB section; rails continue, VB is cut   core
==============  ==============================================  =====
