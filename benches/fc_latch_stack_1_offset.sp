fc_latch_stack_1 input offset by a DC sweep of D against D_N, transparent
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter
* with ngspice's defaults a few mismatch samples at 125 C found no solution at the low points of the
* supply ramp, so gmin is a hundred times the default and every node has 1 Tohm to ground; together
* they add well under a nanoampere anywhere
.options gmin=1e-10 rshunt=1e12

.param swing=0.45
vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB D D_N CK CK_N Q Q_N fc_latch_stack_1

* E-level high is one follower V_BE under VCC: V_BE of npn13G2 at 0.3 mA on the typical corner,
* fitted over temperature to the supply study's V_BE table. A follower in the bench would track the
* corner as well, but with one at 125 C a few mismatch samples found no operating point
bel ELEVEL 0 v = v(power) * ({vdd} - (0.84864 - 0.000852 * temper - 4.6e-7 * temper * temper))

* one DC sweep of STEP: the supply rises from 0 V up to STEP = 0, because a bare operating point of
* fc_bias_1 fails for a few mismatch samples at 125 C, then D and D_N split a differential voltage
* from -20 mV to 20 mV about the middle of the swing
vstep STEP 0 0
bpower POWER 0 v = pwl(v(step), -100, 0, -0.8, 0, 0, 1, 100, 1)
bck CK 0 v = v(elevel)
bckn CK_N 0 v = v(elevel) - v(power) * {swing}
bdm DM 0 v = pwl(v(step), -100, -0.02, 0, -0.02, 2, 0.02, 100, 0.02)
bd D 0 v = v(elevel) - v(power) * {swing/2} + v(dm) / 2
bdn D_N 0 v = v(elevel) - v(power) * {swing/2} - v(dm) / 2

* only what is read, because saving every node of the extracted cells slows each point
.save v(q) v(q_n) v(dm)

.control
dc vstep -0.8 2 0.05
meas dc crossing find v(dm) when v(q)=v(q_n) from=0
let offset_mv = 1000 * crossing
echo "offset_mv = $&offset_mv"
.endc
.end
