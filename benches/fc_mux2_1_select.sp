fc_mux2_1 select change between two clocks in antiphase, VB from fc_bias_1
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1

.param swing=0.45
vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB A A_N B B_N S S_N Y Y_N fc_mux2_1

* load: the clock inputs of a mirror latch and a channel wire on each output
xload VCC VEE VB D D_N Y Y_N Q Q_N fc_latch_mirror_1
cwire VEE Y 15f
cwire_n VEE Y_N 15f
ed D 0 VCC 0 1
edn D_N 0 VCC 0 {1 - swing / vdd}

* The run starts from 0 V everywhere (uic), and the supply and inputs rise together in the first
* nanosecond, because a bare operating point of fc_bias_1 fails at some corners.
* A and B toggle at 1 GHz in antiphase from 2 ns, so A is low and B high when S rises at 3.25 ns,
* half way through a half period, and Y makes a full transition from A's level to B's
vpower POWER 0 dc 0 pwl(0 0 1n 1)
vsl SL 0 dc 0 pwl(0 0 3.25n 0 3.275n 1)
val AL 0 dc 1 pulse(1 0 2n 25p 25p 475p 1n)
vbl BL 0 dc 0 pulse(0 1 2n 25p 25p 475p 1n)
bs S 0 v = v(power) * ({vdd} - {swing} * (1 - v(sl)))
bsn S_N 0 v = v(power) * ({vdd} - {swing} * v(sl))
ba A 0 v = v(power) * ({vdd} - {swing} * (1 - v(al)))
ban A_N 0 v = v(power) * ({vdd} - {swing} * v(al))
bb B 0 v = v(power) * ({vdd} - {swing} * (1 - v(bl)))
bbn B_N 0 v = v(power) * ({vdd} - {swing} * v(bl))

.save v(s) v(s_n) v(y) v(y_n) v(vb)

.control
tran 1p 3.75n 0 1p uic

* settle_ps: from the crossing of S to Y - Y_N at 0.324 V, the library's full swing at speed, with
* the sign of B. Y - Y_N reaches 0.405 V only while the static swing is above it, and a run whose
* output stops short of either level prints no figure and fails
let select = v(s) - v(s_n)
let output = v(y) - v(y_n)
meas tran crossing when select=0 rise=1 from=3n
meas tran at_speed when output=0.324 rise=1 from=3.25n
meas tran at_static when output=0.405 rise=1 from=3.25n
let settle_ps = 1e12 * (at_speed - crossing)
let settle_static_ps = 1e12 * (at_static - crossing)
echo "settle_ps = $&settle_ps"
echo "settle_static_ps = $&settle_static_ps"

* V_B before the clocks start and just before the switch, to show that the bias has settled
meas tran vb_early find v(vb) at=1.9n
meas tran vb_late find v(vb) at=3.2n
.endc
.end
