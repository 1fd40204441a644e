fc_mux2_1 in every input state, VB from fc_bias_1
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter

* inputs at the library swing, above the mux's own, which gives the select followers their greatest V_CE
.param swing=0.45
vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB A A_N B B_N S S_N Y Y_N fc_mux2_1

* A DC sweep of STEP walks through the eight states of S, A and B, one input changing at a time.
* With S low (A selected): A high B low, A high B high, A low B high, A low B low. With S high
* (B selected): A low B low, A high B low, A high B high, A low B high. Each edge takes four points
* and each state is read four points after its edge.
* The supply and the inputs rise from 0 V in the sixteen points before STEP = 0, because a bare
* operating point of fc_bias_1 fails at some corners. The levels are pwl of STEP, whose outer points
* hold each end flat.
vstep STEP 0 0
bpower POWER 0 v = pwl(v(step), -100, 0, -1.6, 0, 0, 1, 100, 1)
bsl SL 0 v = pwl(v(step), -100, 0, 4.0, 0, 4.4, 1, 100, 1)
bal AL 0 v = pwl(v(step), -100, 1, 2.0, 1, 2.4, 0, 5.0, 0, 5.4, 1, 7.0, 1, 7.4, 0, 100, 0)
bbl BL 0 v = pwl(v(step), -100, 0, 1.0, 0, 1.4, 1, 3.0, 1, 3.4, 0, 6.0, 0, 6.4, 1, 100, 1)
bs S 0 v = v(power) * ({vdd} - {swing} * (1 - v(sl)))
bsn S_N 0 v = v(power) * ({vdd} - {swing} * v(sl))
ba A 0 v = v(power) * ({vdd} - {swing} * (1 - v(al)))
ban A_N 0 v = v(power) * ({vdd} - {swing} * v(al))
bb B 0 v = v(power) * ({vdd} - {swing} * (1 - v(bl)))
bbn B_N 0 v = v(power) * ({vdd} - {swing} * v(bl))

* only what is read, because saving every node of the extracted cells slows each point
.save v(vcc) v(vee) v(vb) v(a) v(a_n) v(b) v(b_n) v(s) v(s_n) v(y) v(y_n) i(evcc)
+ v(xdut.ea) v(xdut.eb) v(xdut.sp) v(xdut.sn) v(xdut.cl) v(xdut.tc) v(xdut.et)
+ @q.xdut.xqa1.qnpn13g2[ic] @q.xdut.xqa2.qnpn13g2[ic] @q.xdut.xqb1.qnpn13g2[ic] @q.xdut.xqb2.qnpn13g2[ic]
+ @q.xdut.xfs.qnpn13g2[ic] @q.xdut.xfsn.qnpn13g2[ic] @q.xdut.xqsa.qnpn13g2[ic] @q.xdut.xqsb.qnpn13g2[ic]
+ @q.xdut.xql.qnpn13g2[ic] @q.xdut.xqt.qnpn13g2[ic]

.control
dc vstep -1.6 8 0.1

* supply current of the mux alone, then node voltages and collector currents in the eight states
* (STEP 0.8, 1.8 and so on to 7.8), read by followerclock.mux. A point is numbered in tenths of
* STEP, from STEP = 0
let first = 16
let icc_ma = -1000 * i(evcc)[first + 8]
echo "icc_ma = $&icc_ma"
foreach at 8 18 28 38 48 58 68 78
  let index = first + $at
  foreach net vcc vee vb a a_n b b_n s s_n y y_n
    let probe = v({$net})[index]
    echo "node $at $net $&probe"
  end
  foreach net ea eb sp sn cl tc et
    let probe = v(xdut.{$net})[index]
    echo "node $at $net $&probe"
  end
  foreach device qa1 qa2 qb1 qb2 fs fsn qsa qsb ql qt
    let probe = @q.xdut.x{$device}.qnpn13g2[ic][index]
    echo "current $at $device $&probe"
  end
end
.endc
.end
