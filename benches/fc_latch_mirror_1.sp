fc_latch_mirror_1 in every logic state, VB from fc_bias_1
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter

.param swing=0.44
vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB D D_N CK CK_N Q Q_N fc_latch_mirror_1
* A DC sweep of STEP walks through the states, each point starting from the last, so that a hold
* state keeps what the latch held. Q changes only while the latch is transparent, because a clock
* edge against the held state would make the sweep jump. States: transparent with D high, then D
* low; hold Q low with D low, then high; back to transparent with D high; hold Q high with D high,
* then low. Each is read one point after the edge that sets it.
* The supply and the inputs rise from 0 V in the sixteen points before STEP = 0, because a bare
* operating point of fc_bias_1 fails for a few mismatch samples at 125 C.
* A D edge against the held state takes four points, a clock edge eight and a D edge that flips the
* transparent latch twelve: at bcs and 125 C four points on a clock edge left the held latch on its
* balanced solution, and eight on a flipping edge sent some samples into gmin stepping.
* The levels are pwl of STEP, because an E table rounds every corner and overshoots past it; the
* outer points hold each end flat.
vstep STEP 0 0
bpower POWER 0 v = pwl(v(step), -100, 0, -1.6, 0, 0, 1, 100, 1)
bckl CKL 0 v = pwl(v(step), -100, 1, 1.6, 1, 2.4, 0, 3.7, 0, 4.5, 1, 5.9, 1, 6.7, 0, 100, 0)
bdl DL 0 v = pwl(v(step), -100, 1, 0.2, 1, 1.4, 0, 2.6, 0, 3.0, 1, 3.2, 1, 3.6, 0, 4.6, 0, 5.8, 1, 6.9, 1,
+ 7.3, 0, 100, 0)
bck CK 0 v = v(power) * ({vdd} - {swing} * (1 - v(ckl)))
bckn CK_N 0 v = v(power) * ({vdd} - {swing} * v(ckl))
bd D 0 v = v(power) * ({vdd} - {swing} * (1 - v(dl)))
bdn D_N 0 v = v(power) * ({vdd} - {swing} * v(dl))

* only what is read, because saving every node of the extracted cells slows each point
.save v(vcc) v(vee) v(vb) v(d) v(d_n) v(ck) v(ck_n) v(q) v(q_n) v(power) i(evcc)
+ v(xdut.n1) v(xdut.n2) v(xdut.cd) v(xdut.ch) v(xdut.x) v(xdut.tc) v(xdut.ed1) v(xdut.ed2)
+ v(xdut.et1) v(xdut.et2) v(xdut.eta) v(xdut.etb) v(xdut.etc) v(xdut.etd) v(xdut.ete)
+ @q.xdut.xf1.qnpn13g2[ic] @q.xdut.xf2.qnpn13g2[ic] @q.xdut.xd1.qnpn13g2[ic] @q.xdut.xd2.qnpn13g2[ic]
+ @q.xdut.xqta.qnpn13g2[ic] @q.xdut.xqtb.qnpn13g2[ic] @q.xdut.xqtc.qnpn13g2[ic] @q.xdut.xqtd.qnpn13g2[ic]
+ @q.xdut.xqte.qnpn13g2[ic]

.control
dc vstep -1.6 7.4 0.1

* supply current of the latch alone, then node voltages and collector currents in the six states
* (STEP 0.1, 1.5, 2.5, 3.1, 6.8 and 7.4), read by followerclock.latch. A point is numbered in
* tenths of STEP, from STEP = 0
let first = 16
let icc_ma = -1000 * i(evcc)[first + 1]
echo "icc_ma = $&icc_ma"
foreach at 1 15 25 31 68 74
  let index = first + $at
  foreach net vcc vee vb d d_n ck ck_n q q_n
    let probe = v({$net})[index]
    echo "node $at $net $&probe"
  end
  foreach net n1 n2 cd ch x tc ed1 ed2 et1 et2 eta etb etc etd ete
    let probe = v(xdut.{$net})[index]
    echo "node $at $net $&probe"
  end
  foreach device f1 f2 d1 d2 qta qtb qtc qtd qte
    let probe = @q.xdut.x{$device}.qnpn13g2[ic][index]
    echo "current $at $device $&probe"
  end
end
.endc
.end
