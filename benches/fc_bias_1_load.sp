fc_bias_1 V_RE with one and with twenty-four unit sources on its VB line
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter

* the supply follows POWER, which the control section ramps from 0 to 1
vpower POWER 0 1
evcc VCC 0 POWER 0 {vdd}
vee VEE 0 0
vcol vcol VEE 1.1

.subckt unit_source vb vee vc
xq c vb e vee npn13G2 Nx=1
xre e vee vee rppd w=1u l=2.3u
vsense vc c 0
.ends unit_source

* one source
x1 VCC VEE VB1 fc_bias_1
xa1 VB1 VEE vcol unit_source

* a full section
x2 VCC VEE VB24 fc_bias_1
xb1 VB24 VEE vcol unit_source
xb2 VB24 VEE vcol unit_source
xb3 VB24 VEE vcol unit_source
xb4 VB24 VEE vcol unit_source
xb5 VB24 VEE vcol unit_source
xb6 VB24 VEE vcol unit_source
xb7 VB24 VEE vcol unit_source
xb8 VB24 VEE vcol unit_source
xb9 VB24 VEE vcol unit_source
xb10 VB24 VEE vcol unit_source
xb11 VB24 VEE vcol unit_source
xb12 VB24 VEE vcol unit_source
xb13 VB24 VEE vcol unit_source
xb14 VB24 VEE vcol unit_source
xb15 VB24 VEE vcol unit_source
xb16 VB24 VEE vcol unit_source
xb17 VB24 VEE vcol unit_source
xb18 VB24 VEE vcol unit_source
xb19 VB24 VEE vcol unit_source
xb20 VB24 VEE vcol unit_source
xb21 VB24 VEE vcol unit_source
xb22 VB24 VEE vcol unit_source
xb23 VB24 VEE vcol unit_source
xb24 VB24 VEE vcol unit_source

.control
* power-up by a DC sweep of the supply from 0 V, as in the bias bench. Device probes read the last point
dc vpower 0 1 0.0625
let top = length(v(POWER)) - 1
let vre_n1 = v(xa1.e)[top]
let vre_n24 = v(xb1.e)[top]
let load_shift_pct = 100 * (vre_n1 - vre_n24) / vre_n1
let ib_ua = 1e6 * (i(v.xa1.vsense)[top] / @q.xa1.xq.qnpn13g2[ic]) * @q.xa1.xq.qnpn13g2[ib]
let ipd_ma = 1000 * v(VB24)[top] / 2052
echo "vre_n1 = $&vre_n1"
echo "vre_n24 = $&vre_n24"
echo "load_shift_pct = $&load_shift_pct"
echo "ib_ua = $&ib_ua"
echo "ipd_ma = $&ipd_ma"
.endc
.end
