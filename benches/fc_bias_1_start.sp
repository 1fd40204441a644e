fc_bias_1 power-up from 0 V at two ramp rates, then a load step on VB
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter

vee VEE 0 0
vcol vcol VEE 1.1
* each supply follows its own POWER source. Both DC values are 0 V, because ngspice starts a
* transient from the DC values and not from the pwl at time 0; the DC sweep of POWERS from 0 to 1
* gives the settled V_B of x2, and in the transient both supplies rise from 0 V at their own rate.
* The fast ramp is a hundred segments, because ngspice steps onto every corner: that holds the time
* step at 10 ns while the cell turns on and lets the rest of the run take 200 ns. A uniform 50 ns
* step stopped on a time step too small at bcs, 125 C and 3.885 V, and with the corners the figures
* are those of a 10 ns run within 0.01 mV and 0.1 points of overshoot at all twelve grid points
vpowerf POWERF 0 dc 0 pwl(0n 0 10n 0.01 20n 0.02 30n 0.03 40n 0.04 50n 0.05 60n 0.06 70n 0.07 80n 0.08 90n 0.09
+ 100n 0.1 110n 0.11 120n 0.12 130n 0.13 140n 0.14 150n 0.15 160n 0.16 170n 0.17 180n 0.18 190n 0.19
+ 200n 0.2 210n 0.21 220n 0.22 230n 0.23 240n 0.24 250n 0.25 260n 0.26 270n 0.27 280n 0.28 290n 0.29
+ 300n 0.3 310n 0.31 320n 0.32 330n 0.33 340n 0.34 350n 0.35 360n 0.36 370n 0.37 380n 0.38 390n 0.39
+ 400n 0.4 410n 0.41 420n 0.42 430n 0.43 440n 0.44 450n 0.45 460n 0.46 470n 0.47 480n 0.48 490n 0.49
+ 500n 0.5 510n 0.51 520n 0.52 530n 0.53 540n 0.54 550n 0.55 560n 0.56 570n 0.57 580n 0.58 590n 0.59
+ 600n 0.6 610n 0.61 620n 0.62 630n 0.63 640n 0.64 650n 0.65 660n 0.66 670n 0.67 680n 0.68 690n 0.69
+ 700n 0.7 710n 0.71 720n 0.72 730n 0.73 740n 0.74 750n 0.75 760n 0.76 770n 0.77 780n 0.78 790n 0.79
+ 800n 0.8 810n 0.81 820n 0.82 830n 0.83 840n 0.84 850n 0.85 860n 0.86 870n 0.87 880n 0.88 890n 0.89
+ 900n 0.9 910n 0.91 920n 0.92 930n 0.93 940n 0.94 950n 0.95 960n 0.96 970n 0.97 980n 0.98 990n 0.99
+ 1000n 1)
vpowers POWERS 0 dc 0 pwl(0 0 100u 1)
efast VCCF 0 POWERF 0 {vdd}
eslow VCCS 0 POWERS 0 {vdd}

.subckt unit_source vb vee vc
xq vc vb e vee npn13G2 Nx=1
xre e vee vee rppd w=1u l=2.3u
.ends unit_source

.subckt section vb vee vc
xs1 vb vee vc unit_source
xs2 vb vee vc unit_source
xs3 vb vee vc unit_source
xs4 vb vee vc unit_source
xs5 vb vee vc unit_source
xs6 vb vee vc unit_source
xs7 vb vee vc unit_source
xs8 vb vee vc unit_source
xs9 vb vee vc unit_source
xs10 vb vee vc unit_source
xs11 vb vee vc unit_source
xs12 vb vee vc unit_source
xs13 vb vee vc unit_source
xs14 vb vee vc unit_source
xs15 vb vee vc unit_source
xs16 vb vee vc unit_source
xs17 vb vee vc unit_source
xs18 vb vee vc unit_source
xs19 vb vee vc unit_source
xs20 vb vee vc unit_source
xs21 vb vee vc unit_source
xs22 vb vee vc unit_source
xs23 vb vee vc unit_source
xs24 vb vee vc unit_source
* added capacitance, far more than the drawn wiring of the row cells puts on vb. Without it and
* with a 10 ps edge in place of the 1 ns edge of istep, V_B overshoots by more than 20% at -40 C
cline vb vee 2p
.ends section

x1 VCCF VEE VBF fc_bias_1
xf VBF VEE vcol section
x2 VCCS VEE VBS fc_bias_1
xs VBS VEE vcol section

* 50 uA more base current on the fast line once it has settled
istep VBF VEE pwl(0 0 150u 0 150.001u 50u)

.control
dc vpowers 0 1 0.0625
let vb_dc = v(VBS)[length(v(VBS)) - 1]
tran 200n 200u
meas tran vbf_before find v(VBF) at=149u
meas tran vbf_low min v(VBF) from=150u to=160u
meas tran vbf_after find v(VBF) at=199u
meas tran vbs_end find v(VBS) at=199u
meas tran vbf_start find v(VBF) at=20u
meas tran vbs_early find v(VBS) at=1u
let start_fast_mv = 1000 * abs(vbf_start - dc1.vb_dc)
let start_slow_mv = 1000 * abs(vbs_end - dc1.vb_dc)
let step_mv = 1000 * (vbf_before - vbf_after)
let overshoot_pct = 100 * (vbf_after - vbf_low) / (vbf_before - vbf_after)
echo "vb_dc = $&dc1.vb_dc"
echo "start_fast_mv = $&start_fast_mv"
echo "start_slow_mv = $&start_slow_mv"
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
