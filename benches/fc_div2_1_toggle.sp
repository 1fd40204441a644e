fc_div2_1 at one input frequency, loaded by a second fc_div2_1 over a channel pair, VB from fc_bias_1
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1

* input frequency in GHz, input cycles, the cycles judged at the end and time steps a cycle
.param freq=22 cycles=60 judged=30 points=100
* the clock's swing, and its amplitude, which is 0 for the free-running run
.param swing=0.405 amplitude={swing} period={1n / freq}
* channel pair from this divider to the next one: length in um, and per um to VEE and to its partner
* with a free track between the lines (Metal3, the kit's Magic extraction rules)
.param wire=50 wire_ground=0.065f wire_pair=0.063f
* supply rise, after which the clock starts
.param rise=1n

vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
vmeter VCC VCC_DUT 0
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1

xdut VCC_DUT VEE VB CK CK_N Q Q_N fc_div2_1

* load: the pair and the next divider's clock inputs
cground VEE Q {wire * wire_ground}
cground_n VEE Q_N {wire * wire_ground}
cpair Q Q_N {wire * wire_pair}
xnext VCC VEE VB Q Q_N N N_N fc_div2_1

* The run starts from 0 V everywhere (uic) and the supplies rise as a raised cosine. After the rise a
* sine clock swings between the collector levels at the least static swing of the
* specification.
bpower POWER 0 v = time < {rise} ? 0.5 - 0.5 * cos(3.14159265 * time / {rise}) : 1
bshape SHAPE 0 v = sin(6.283185307 * {freq} * 1e9 * max(time - {rise}, 0))
bck CK 0 v = v(power) * ({vdd} - {swing} / 2) + {amplitude / 2} * v(shape)
bckn CK_N 0 v = v(power) * ({vdd} - {swing} / 2) - {amplitude / 2} * v(shape)

.save v(q) v(q_n) v(ck) v(ck_n) i(vmeter)

* the run ends a quarter period after the last judged cycle, off the cycle grid
.csparam period={period} points={points} stop={rise + (cycles + 0.25) * period} from={rise + (cycles - judged) * period}

.control
let step = period / points
* a longer step let the bias cell's start-up stop with a step too small at ff and 4 GHz
if step > 5e-12
  let step = 5e-12
end
tran $&step $&stop 0 $&step uic
echo "period_s = $&period"
echo "from_s = $&from"
wrdata divider.txt v(q) v(q_n) v(ck) v(ck_n) i(vmeter)
.endc
.end
