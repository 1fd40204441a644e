fc_bias_1 with a full VB section of unit sources
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter

* the supply follows POWER, which the control section ramps from 0 to 1
vpower POWER 0 1
evcc VCC 0 POWER 0 {vdd}
vee VEE 0 0
x1 VCC VEE VB fc_bias_1

* unit sources, collectors held at a mid-window V_CE
.subckt unit_source vb vee vc
xq c vb e vee npn13G2 Nx=1
xre e vee vee rppd w=1u l=2.3u
vsense vc c 0
.ends unit_source
vcol vcol VEE 1.1
xs1 VB VEE vcol unit_source
xs2 VB VEE vcol unit_source
xs3 VB VEE vcol unit_source
xs4 VB VEE vcol unit_source
xs5 VB VEE vcol unit_source
xs6 VB VEE vcol unit_source
xs7 VB VEE vcol unit_source
xs8 VB VEE vcol unit_source
xs9 VB VEE vcol unit_source
xs10 VB VEE vcol unit_source
xs11 VB VEE vcol unit_source
xs12 VB VEE vcol unit_source
xs13 VB VEE vcol unit_source
xs14 VB VEE vcol unit_source
xs15 VB VEE vcol unit_source
xs16 VB VEE vcol unit_source
xs17 VB VEE vcol unit_source
xs18 VB VEE vcol unit_source
xs19 VB VEE vcol unit_source
xs20 VB VEE vcol unit_source
xs21 VB VEE vcol unit_source
xs22 VB VEE vcol unit_source
xs23 VB VEE vcol unit_source
xs24 VB VEE vcol unit_source

* collector current per Nx. Parallel instances lose their names in extraction, so QM and QH are
* taken from the diode above them, and QP1 and QP2 from replicas of RIN and RP across the same nodes
erin rin_a 0 x1.t x1.p1 1
xrin1 rin_a rin_m 0 rppd w=0.705u l=9.3u
xrin2 rin_m rin_b 0 rppd w=0.705u l=9.3u
vrin rin_b 0 0
erp rp_a 0 x1.e2 0 1
xrp rp_a rp_b 0 rppd w=0.815u l=5u
vrp rp_b 0 0

.control
* power-up by a DC sweep of the supply from 0 V, each point starting from the one before: a bare op
* finds no solution for a few mismatch samples at 125 C. Device probes read the last point
dc vpower 0 1 0.0625
let top = length(v(POWER)) - 1
let vb = v(VB)[top]
let vre = v(xs1.e)[top]
let iunit_ma = 1000 * i(v.xs1.vsense)[top]
let icc_ma = -1000 * i(evcc)[top]

* collector-emitter voltage of every device in the cell
let vce_qm = v(x1.cm)[top]
let vce_dc = v(x1.cp)[top] - v(x1.cm)[top]
let vce_qp1 = v(x1.p1)[top]
let vce_qp2 = v(x1.b)[top] - v(x1.e2)[top]
let vce_qh = v(x1.hc)[top] - vb
let vce_dl2 = v(x1.l1)[top] - v(x1.hc)[top]
let vce_dl1 = v(VCC)[top] - v(x1.l1)[top]
let hi1 = (vce_qm + vce_dc + abs(vce_qm - vce_dc)) / 2
let hi2 = (vce_qp1 + vce_qp2 + abs(vce_qp1 - vce_qp2)) / 2
let hi3 = (vce_qh + vce_dl2 + abs(vce_qh - vce_dl2)) / 2
let hi4 = (hi1 + hi2 + abs(hi1 - hi2)) / 2
let hi5 = (hi3 + vce_dl1 + abs(hi3 - vce_dl1)) / 2
let vce_max = (hi4 + hi5 + abs(hi4 - hi5)) / 2
let lo1 = (vce_qm + vce_dc - abs(vce_qm - vce_dc)) / 2
let lo2 = (vce_qp1 + vce_qp2 - abs(vce_qp1 - vce_qp2)) / 2
let lo3 = (vce_qh + vce_dl2 - abs(vce_qh - vce_dl2)) / 2
let lo4 = (lo1 + lo2 - abs(lo1 - lo2)) / 2
let lo5 = (lo3 + vce_dl1 - abs(lo3 - vce_dl1)) / 2
let vce_min = (lo4 + lo5 - abs(lo4 - lo5)) / 2

let j_qm = (@q.x1.xdc.qnpn13g2[ic] + @q.x1.xdc.qnpn13g2[ib]) / 8
let j_dc = @q.x1.xdc.qnpn13g2[ic]
let j_qp1 = i(vrin)[top] / 4
let j_qp2 = i(vrp)[top] / 16
let j_qh = (@q.x1.xdl2.qnpn13g2[ic] + @q.x1.xdl2.qnpn13g2[ib]) / 4
let j_dl2 = @q.x1.xdl2.qnpn13g2[ic] / 2
let j_dl1 = @q.x1.xdl1.qnpn13g2[ic] / 2
let k1 = (j_qm + j_dc + abs(j_qm - j_dc)) / 2
let k2 = (j_qp1 + j_qp2 + abs(j_qp1 - j_qp2)) / 2
let k3 = (j_qh + j_dl2 + abs(j_qh - j_dl2)) / 2
let k4 = (k1 + k2 + abs(k1 - k2)) / 2
let k5 = (k3 + j_dl1 + abs(k3 - j_dl1)) / 2
let ic_nx_max_ma = 1000 * (k4 + k5 + abs(k4 - k5)) / 2
let unit_vce = v(vcol)[top] - vre

echo "vb = $&vb"
echo "vre = $&vre"
echo "iunit_ma = $&iunit_ma"
echo "icc_ma = $&icc_ma"
echo "vce_qm = $&vce_qm"
echo "vce_dc = $&vce_dc"
echo "vce_qp1 = $&vce_qp1"
echo "vce_qp2 = $&vce_qp2"
echo "vce_qh = $&vce_qh"
echo "vce_dl2 = $&vce_dl2"
echo "vce_dl1 = $&vce_dl1"
echo "vce_max = $&vce_max"
echo "vce_min = $&vce_min"
echo "unit_vce = $&unit_vce"
echo "ic_nx_max_ma = $&ic_nx_max_ma"
echo "j_qm = $&j_qm"
echo "j_dc = $&j_dc"
echo "j_qp1 = $&j_qp1"
echo "j_qp2 = $&j_qp2"
echo "j_qh = $&j_qh"
echo "j_dl2 = $&j_dl2"
echo "j_dl1 = $&j_dl1"
.endc
.end
