fc_latch_mirror_1 output time constant, transparent, with the slave's load in a divider, VB from fc_bias_1
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1

.param swing=0.405
* channel wire to the next divider, as in benches/fc_latch_mirror_1_divider.sp
.param wire=50 wire_ground=0.065f wire_pair=0.063f
* small differential step on D for the second reading of the time constant
.param step=2m
.csparam step={step}

vee VEE 0 0
vcc VCC 0 {vdd}
vbias BIAS_VCC 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB D D_N CK CK_N Q Q_N fc_latch_mirror_1

* load of a divider's slave: the master's data inputs, the wire and the next divider's clock inputs
xmaster VCC VEE VB Q_N Q CKM CKM_N M M_N fc_latch_mirror_1
cground VEE Q {wire * wire_ground}
cground_n VEE Q_N {wire * wire_ground}
cpair Q Q_N {wire * wire_pair}
xnext_master VCC VEE VB N_N N Q Q_N NM NM_N fc_latch_mirror_1
xnext_slave VCC VEE VB NM NM_N Q_N Q N N_N fc_latch_mirror_1

* transparent, D balanced about the middle of the swing; the master holds
vck CK 0 {vdd}
vckn CK_N 0 {vdd - swing}
vckm CKM 0 {vdd - swing}
vckmn CKM_N 0 {vdd}
vd D 0 dc {vdd - swing / 2} ac 0.5 pwl(0 {vdd - swing / 2} 10p {vdd - swing / 2} 11p {vdd - swing / 2 + step / 2})
vdn D_N 0 dc {vdd - swing / 2} ac -0.5 pwl(0 {vdd - swing / 2} 10p {vdd - swing / 2} 11p {vdd - swing / 2 - step / 2})

.save v(q) v(q_n)

.control
* pole of D to Q - Q_N from the small-signal gain
ac dec 20 100meg 1t
let gain = mag(v(q) - v(q_n))
let dc_gain = gain[0]
let edge = dc_gain / sqrt(2)
meas ac corner when gain = $&edge fall = 1
let tau_ac_ps = 1e12 / (2 * pi * corner)
echo "dc_gain = $&dc_gain"
echo "tau_ac_ps = $&tau_ac_ps"

* the same pole from a step of D much smaller than V_T: 63% of the settled change
tran 0.1p 150p 0 0.1p
let output = v(q) - v(q_n)
let start = output[0]
let settled = output[length(output) - 1]
let level = start + 0.632 * (settled - start)
meas tran reached when output = $&level cross = 1
let tau_step_ps = 1e12 * (reached - 10.5p)
let step_gain = (settled - start) / step
echo "step_gain = $&step_gain"
echo "tau_step_ps = $&tau_step_ps"
.endc
.end
