fc_bias_1 power-up from 0 V at two ramp rates, then a load step on VB
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter

vee VEE 0 0
vcol vcol VEE 1.1
* each supply follows its own POWER source. Both DC values are 0 V, because ngspice starts a
* transient from the DC values and not from the pwl at time 0; the DC sweep of POWERS from 0 to 1
* gives the settled V_B of x2, and in the transient both supplies rise from 0 V at their own rate
vpowerf POWERF 0 dc 0 pwl(0 0 1u 1)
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
* metal3 track over a full section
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
* a 25 ns step gives the figures of a 10 ns one at all twelve grid points in under half the time; at
* 50 ns the fast ramp stopped on a time step too small at bcs, 125 C and 3.885 V
tran 25n 200u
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
echo "vbs_early = $&vbs_early"
.endc
.end
