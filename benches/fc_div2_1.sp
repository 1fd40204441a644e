fc_div2_1 at 10 GHz from each of its two states, loaded by a second fc_div2_1 over a channel pair, VB from fc_bias_1
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1

* The trapezoidal rule needs 10 or more time steps a cycle here: at 8 and 9 the transient stopped on a
* time step too small in the mirror diode of the next divider. Gear at 8 steps ran, but its damping
* took 12 mV off the swing. At 12 steps the swing of Q read 2 mV under a run at 100 steps, and at 20
* steps the swings and the least half peak-to-peak are within 1 mV of it (tests/test_div2.py).

* input frequency in GHz and time steps a cycle; for each start the cycles before the judged window,
* the cycles judged, and the cycles the clock holds after the first start
.param freq=10 points=20 settle=1 judged=6 pause=0.5
* The clock swings as far as the cell's own outputs, 0.44 V, as the inputs of every swing bench of the
* library do. div2_toggle judges division at the least static swing of 0.405 V over its list.
.param swing=0.44 period={1n / freq}
* supply rise, start of the first clock, and the current that tips the master while the supply rises
.param ramp=0.3n first=0.9n force=50u
.param second={first + (settle + judged + pause) * period}
* channel pair from this divider to the next one: length in um, and per um to VEE and to its partner
* with a free track between the lines (Metal3, the kit's Magic extraction rules)
.param wire=50 wire_ground=0.065f wire_pair=0.063f

vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1

xdut VCC VEE VB CK CK_N Q Q_N fc_div2_1

* load: the pair and the next divider's clock inputs
cground VEE Q {wire * wire_ground}
cground_n VEE Q_N {wire * wire_ground}
cpair Q Q_N {wire * wire_pair}
xnext VCC VEE VB Q Q_N N N_N fc_div2_1

* The run starts from 0 V everywhere (uic), because a bare operating point of fc_bias_1 fails at some
* corners, and the supplies rise as a raised cosine. The clock rests high meanwhile, so the master
* holds and the slave passes M to Q, and a differential current into M and M_N tips the master
* towards M low. It fades out with the rise. A sample's mismatch can still tip the master the other
* way (7 of 200 samples at tt, 24 at ss), which the bench allows, because the second start is always
* the other state. V_B overshoots to about 1.6 V and is within 10 mV of its settled value 0.6 ns after
* the rise. From a first clock at 0.9 ns the swing of the first judged window is within 1 mV of the
* second's.
bpower POWER 0 v = time < {ramp} ? 0.5 - 0.5 * cos(3.14159265 * time / {ramp}) : 1
bforce xdut.m xdut.m_n i = {force} * (1 - v(power))

* The second start is the divider's other state, reached without a second power-up: the first clock
* runs settle + judged whole cycles, which must be odd, and stops high, so the master holds the
* opposite of its first state while the clock rests for pause cycles. Each clock starts from its high
* level, as a cosine, and the post script checks that the output's phase moves by one input period
* from the first start to the second.
bshape SHAPE 0 v = time < {first} ? 1 : time < {first + (settle + judged) * period}
+ ? cos(6.283185307 * {freq} * 1e9 * (time - {first})) : time < {second} ? 1
+ : cos(6.283185307 * {freq} * 1e9 * (time - {second}))
bck CK 0 v = v(power) * ({vdd} - {swing} / 2 + {swing / 2} * v(shape))
bckn CK_N 0 v = v(power) * ({vdd} - {swing} / 2 - {swing / 2} * v(shape))

.save v(q) v(q_n) v(ck) v(ck_n)

* Each judged window runs from a low of its clock, half a cycle before the end of the settling
* cycles, so that every output crossing lies well inside it. The run ends a quarter period after the
* second window, off the cycle grid.
.csparam period={period} points={points} judged={judged}
.csparam from_first={first + (settle - 0.5) * period} from_second={second + (settle - 0.5) * period}
.csparam stop={second + (settle + judged - 0.25) * period}

.control
let step = period / points
tran $&step $&stop 0 $&step uic
let period_ps = period * 1e12
let from_first_ps = from_first * 1e12
let from_second_ps = from_second * 1e12
echo "period_ps = $&period_ps"
echo "judged_cycles = $&judged"
echo "from_first_ps = $&from_first_ps"
echo "from_second_ps = $&from_second_ps"
wrdata div2.txt v(q) v(q_n) v(ck) v(ck_n)
.endc
.end
