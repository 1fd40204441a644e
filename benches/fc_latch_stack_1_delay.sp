fc_latch_stack_1 D-to-Q delay, transparent, fan-out one
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter

.param swing=0.45
vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
vmeter VCC VCC_DUT 0
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC_DUT VEE VB D D_N CK CK_N Q Q_N fc_latch_stack_1
* fan-out one: a second copy takes Q and Q_N on its data inputs
xload VCC VEE VB Q Q_N CK CK_N QL QL_N fc_latch_stack_1

* E-level high from a follower like the output follower of the stage before. This single-point run
* has no mismatch samples, so it can keep the follower that benches/fc_latch_stack_1.sp replaces with a
* V_BE fit
xref VCC VCC ELEVEL VEE npn13G2 Nx=1
xrref1 VEE REF1 VEE rppd w=0.5u l=9.3u
xrref2 REF1 ELEVEL VEE rppd w=0.5u l=9.3u

* The DC sweep of STEP raises the supplies and inputs from 0 V, as in benches/fc_latch_stack_1.sp,
* and ends on the operating point that the transient must start from. The transient solves its own
* operating point at STEP = 0, and the deck prints how far that lies from the end of the sweep.
* D and D_N ramp in 25 ps (20 ps from 10% to 90%), up at 20 ps and down at 220 ps.
vstep STEP 0 0
bpower POWER 0 v = pwl(v(step), -100, 0, -1.6, 0, 0, 1, 100, 1)
vdl DL 0 dc 0 pwl(0 0 20p 0 45p 1 220p 1 245p 0)
bck CK 0 v = v(elevel)
bckn CK_N 0 v = v(elevel) - v(power) * {swing}
bd D 0 v = v(elevel) - v(power) * {swing} * (1 - v(dl))
bdn D_N 0 v = v(elevel) - v(power) * {swing} * v(dl)

.save v(d) v(d_n) v(q) v(q_n) v(vb) v(xdut.et) i(vmeter)

.control
dc vstep -1.6 0 0.1
let last = length(v(q)) - 1
let output = v(q)[last] - v(q_n)[last]
let bias = v(vb)[last]
let tail = v(xdut.et)[last]
let icc_ma = 1000 * i(vmeter)[last]

* 420 steps of at most 1 ps
tran 1p 420p 0 1p
let start_q_mv = 1000 * (v(q)[0] - v(q_n)[0] - dc1.output)
let start_vb_mv = 1000 * (v(vb)[0] - dc1.bias)
let start_tail_mv = 1000 * (v(xdut.et)[0] - dc1.tail)
let input = v(d) - v(d_n)
let output = v(q) - v(q_n)
meas tran rise trig input val=0 rise=1 targ output val=0 rise=1
meas tran fall trig input val=0 fall=1 targ output val=0 fall=1
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
echo "icc_ma = $&dc1.icc_ma"
echo "start_q_mv = $&start_q_mv"
echo "start_vb_mv = $&start_vb_mv"
echo "start_tail_mv = $&start_tail_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
