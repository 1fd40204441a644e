fc_latch_mirror_1 as a divide-by-2, loaded by the clock inputs of a second divider, VB from fc_bias_1
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1

* input frequency in GHz, input cycles, the cycles judged at the end and time steps a cycle
.param freq=22 cycles=60 judged=30 points=100
.param swing=0.405 period={1n / freq}
* clock edge from 20% to 80% in s; 0 for a sine
.param edge=0
* channel wire from this divider to the next one: length in um, and per um to VEE and to its partner
.param wire=50 wire_ground=0.065f wire_pair=0.063f

vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
vmeter VCC VCC_DUT 0
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1

* divider: the slave's Q_N is the master's D
xmaster VCC_DUT VEE VB S_N S CK CK_N M M_N fc_latch_mirror_1
xslave VCC_DUT VEE VB M M_N CK_N CK S S_N fc_latch_mirror_1

* load: the wire and the next divider's clock inputs
cground VEE S {wire * wire_ground}
cground_n VEE S_N {wire * wire_ground}
cpair S S_N {wire * wire_pair}
xnext_master VCC VEE VB N_N N S S_N NM NM_N fc_latch_mirror_1
xnext_slave VCC VEE VB NM NM_N S_N S N N_N fc_latch_mirror_1

* The run starts from 0 V everywhere (uic) and the supplies rise in the first nanosecond, because a
* bare operating point of fc_bias_1 fails at some corners. The rise is a raised cosine, because the
* corner of a linear ramp stopped the transient at ff and 52 GHz. From 1 ns the clock swings between the
* collector levels at the least static swing of the specification, as a sine or with linear edges
* (a 20% to 80% edge is 0.6 of the whole ramp). With a sine the unused pulse ramps over a quarter
* period, because a ramp of a picosecond would still set breakpoints that the transient must resolve.
.param ramp={edge > 0 ? edge / 0.6 : period / 4}
bpower POWER 0 v = time < 1n ? 0.5 - 0.5 * cos(3.14159265 * time / 1n) : 1
vsquare SQUARE 0 pulse(-1 1 {1n + period / 4 - ramp / 2} {ramp} {ramp} {period / 2 - ramp} {period})
bshape SHAPE 0 v = {edge} > 0 ? v(square) * (time > 1n ? 1 : 0) : sin(6.283185307 * {freq} * 1e9 * max(time - 1n, 0))
bck CK 0 v = v(power) * ({vdd} - {swing} / 2) + {swing / 2} * v(shape)
bckn CK_N 0 v = v(power) * ({vdd} - {swing} / 2) - {swing / 2} * v(shape)

.save v(s) v(s_n) v(ck) v(ck_n) i(vmeter)

* the run ends a quarter period after the last judged cycle, because a stop on the cycle grid once
* ended the transient with a step too small at ss and 12 GHz
.csparam period={period} points={points} stop={1n + (cycles + 0.25) * period} from={1n + (cycles - judged) * period}

.control
let step = period / points
tran $&step $&stop 0 $&step uic
echo "period_s = $&period"
echo "from_s = $&from"
wrdata divider.txt v(s) v(s_n) v(ck) v(ck_n) i(vmeter)
.endc
.end
