fc_latch_mirror_1 input offset by a DC sweep of D against D_N, transparent

.param swing=0.42
vcc VCC 0 {vdd}
vee VEE 0 0
vbias BIAS_VCC 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB D D_N CK CK_N Q Q_N fc_latch_mirror_1

vck CK 0 {vdd}
vckn CK_N 0 {vdd-swing}

* D and D_N split a differential voltage about the middle of the swing
vcm CM 0 {vdd-swing/2}
vdm DM 0 0
ed D CM DM 0 0.5
edn D_N CM DM 0 -0.5

.control
dc vdm -0.02 0.02 0.001
meas dc crossing find v(dm) when v(q)=v(q_n)
let offset_mv = 1000 * crossing
echo "offset_mv = $&offset_mv"
.endc
.end
