fc_latch_stack_1 in every logic state, VB from fc_bias_1
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1 noopiter
* with ngspice's defaults a few mismatch samples at 125 C found no solution at the low points of the
* supply ramp, so gmin is a hundred times the default and every node has 1 Tohm to ground; together
* they add well under a nanoampere anywhere
.options gmin=1e-10 rshunt=1e12

.param swing=0.45
vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB D D_N CK CK_N Q Q_N fc_latch_stack_1

* E-level high is one follower V_BE under VCC: V_BE of npn13G2 at 0.3 mA on the typical corner,
* fitted over temperature to the supply study's V_BE table. A follower in the bench would track the
* corner as well, but with one at 125 C a few mismatch samples found no operating point
bel ELEVEL 0 v = v(power) * ({vdd} - (0.84864 - 0.000852 * temper - 4.6e-7 * temper * temper))

* A DC sweep of STEP walks through the states, each point starting from the last, so that a hold
* state keeps what the latch held; the sequence and the read points are those of
* benches/fc_latch_mirror_1.sp. The supply rises from 0 V in the sixteen points before STEP = 0,
* because a bare operating point of fc_bias_1 fails for a few mismatch samples at 125 C.
vstep STEP 0 0
bpower POWER 0 v = pwl(v(step), -100, 0, -1.6, 0, 0, 1, 100, 1)
bckl CKL 0 v = pwl(v(step), -100, 1, 1.6, 1, 2.4, 0, 3.7, 0, 4.5, 1, 5.9, 1, 6.7, 0, 100, 0)
bdl DL 0 v = pwl(v(step), -100, 1, 0.2, 1, 1.4, 0, 2.6, 0, 3.0, 1, 3.2, 1, 3.6, 0, 4.6, 0, 5.8, 1, 6.9, 1,
+ 7.3, 0, 100, 0)
bck CK 0 v = v(elevel) - v(power) * {swing} * (1 - v(ckl))
bckn CK_N 0 v = v(elevel) - v(power) * {swing} * v(ckl)
bd D 0 v = v(elevel) - v(power) * {swing} * (1 - v(dl))
bdn D_N 0 v = v(elevel) - v(power) * {swing} * v(dl)

* only what is read, because saving every node of the extracted cells slows each point
.save v(vcc) v(vee) v(vb) v(d) v(d_n) v(ck) v(ck_n) v(q) v(q_n) v(power) i(evcc)
+ v(xdut.y) v(xdut.y_n) v(xdut.ed) v(xdut.eh) v(xdut.et) v(xdut.ete) v(xdut.cd) v(xdut.cks) v(xdut.cks_n)
+ @q.xdut.xfq1.qnpn13g2[ic] @q.xdut.xfq2.qnpn13g2[ic] @q.xdut.xfc1.qnpn13g2[ic] @q.xdut.xfc2.qnpn13g2[ic]
+ @q.xdut.xdc.qnpn13g2[ic] @q.xdut.xqc1.qnpn13g2[ic] @q.xdut.xqc2.qnpn13g2[ic] @q.xdut.xqt.qnpn13g2[ic]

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
  foreach net y y_n ed eh et ete cd cks cks_n
    let probe = v(xdut.{$net})[index]
    echo "node $at $net $&probe"
  end
  foreach device fq1 fq2 fc1 fc2 dc qc1 qc2 qt
    let probe = @q.xdut.x{$device}.qnpn13g2[ic][index]
    echo "current $at $device $&probe"
  end
end
.endc
.end
