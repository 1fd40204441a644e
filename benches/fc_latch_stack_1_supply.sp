fc_latch_stack_1 least supply, transparent with D high, fc_bias_1 on a supply of its own
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter

.param swing=0.45
vee VEE 0 0
bvcc VCC 0 v = v(power) * {vdd} - v(drop)
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB D D_N CK CK_N Q Q_N fc_latch_stack_1

* E-level high from a follower on the swept supply, like the output follower of the stage before.
* This single-point run has no mismatch samples, so it can keep the follower that
* benches/fc_latch_stack_1.sp replaces with a V_BE fit
xref VCC VCC ELEVEL VEE npn13G2 Nx=1
xrref1 VEE REF1 VEE rppd w=0.5u l=9.3u
xrref2 REF1 ELEVEL VEE rppd w=0.5u l=9.3u

* One DC sweep of STEP. Both supplies rise from 0 V up to STEP = 0, as in benches/fc_latch_stack_1.sp,
* and then the latch's supply falls by 5 mV a point while fc_bias_1 stays on vdd, so that the sweep
* finds the latch's limit and not that of the bias cell.
vstep STEP 0 0
bpower POWER 0 v = pwl(v(step), -100, 0, -1.6, 0, 0, 1, 100, 1)
bdrop DROP 0 v = pwl(v(step), -100, 0, 0, 0, 100, 10)
bck CK 0 v = v(elevel)
bckn CK_N 0 v = v(elevel) - v(power) * {swing}
bd D 0 v = v(elevel)
bdn D_N 0 v = v(elevel) - v(power) * {swing}

.save v(vcc) v(q) v(q_n) v(xdut.et) v(xdut.ete)

.control
dc vstep -1.6 14 0.05

* the last point, counted down from vdd, whose Q - Q_N lies within 1% of its value at vdd
let first = 32
let output = v(q) - v(q_n)
let reference = output[first]
let index = first
let inside = first
let departed = 0
while index < length(output)
  if abs(output[index] - reference) > 0.01 * abs(reference)
    let departed = 1
    break
  end
  let inside = index
  let index = index + 1
end
let vcc_min = v(vcc)[inside]
let tail_vce = v(xdut.et)[inside] - v(xdut.ete)[inside]
echo "output_ref = $&reference"
echo "vcc_min = $&vcc_min"
echo "departed = $&departed"
echo "tail_vce = $&tail_vce"
.endc
.end
