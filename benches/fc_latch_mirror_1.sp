fc_latch_mirror_1 in every logic state, VB from fc_bias_1
.options itl1=200 itl2=200 itl4=100 gminsteps=1 srcsteps=1

.param swing=0.42
vee VEE 0 0
evcc VCC 0 POWER 0 {vdd}
evbias BIAS_VCC 0 POWER 0 {vdd}
xbias BIAS_VCC VEE VB fc_bias_1
xdut VCC VEE VB D D_N CK CK_N Q Q_N fc_latch_mirror_1
* a DC sweep of STEP walks through the states, each point starting from the last, so a hold state
* keeps what the latch held. The edges are slow, so that each point is a small step, and Q changes
* only while the latch is transparent: a clock edge against the held state would make the sweep
* jump. The supply and the inputs rise from 0 V in the sixteen points before STEP = 0, because a
* bare operating point of fc_bias_1 fails for a few mismatch samples at 125 C. States:
* transparent with D high, then D low; hold Q low with D low, then high; back to transparent with
* D high; hold Q high with D high, then low
vstep STEP 0 0
epower POWER 0 table {v(step)} = (-0.8, 0) (0, 1)
eckl CKL 0 table {v(step)} = (0, 1) (2.1, 1) (2.5, 0) (5.1, 0) (5.5, 1) (7.1, 1) (7.5, 0)
edl DL 0 table {v(step)} = (0, 1) (1.1, 1) (1.5, 0) (3.1, 0) (3.5, 1) (4.1, 1) (4.5, 0) (6.1, 0) (6.5, 1)
+ (8.1, 1) (8.5, 0)
bck CK 0 v = v(power) * ({vdd} - {swing} * (1 - v(ckl)))
bckn CK_N 0 v = v(power) * ({vdd} - {swing} * v(ckl))
bd D 0 v = v(power) * ({vdd} - {swing} * (1 - v(dl)))
bdn D_N 0 v = v(power) * ({vdd} - {swing} * v(dl))

.save all
+ @q.xdut.xf1.qnpn13g2[ic] @q.xdut.xf2.qnpn13g2[ic] @q.xdut.xd1.qnpn13g2[ic] @q.xdut.xd2.qnpn13g2[ic]
+ @q.xdut.xt1a.qnpn13g2[ic] @q.xdut.xt1b.qnpn13g2[ic] @q.xdut.xt1c.qnpn13g2[ic]
+ @q.xdut.xt2a.qnpn13g2[ic] @q.xdut.xt2b.qnpn13g2[ic] @q.xdut.xt2c.qnpn13g2[ic]
+ @q.xdut.xqta.qnpn13g2[ic] @q.xdut.xqtb.qnpn13g2[ic]

.control
dc vstep -0.8 9 0.05

* supply current of the latch alone, then node voltages and collector currents at the ends of the
* six states (STEP 0.9, 1.9, 2.9, 3.9, 7.9 and 8.9), read by followerclock.latch. A point is
* numbered from STEP = 0, after the power-up
let first = 16
let icc_ma = -1000 * i(evcc)[first + 18]
echo "icc_ma = $&icc_ma"
foreach at 18 38 58 78 158 178
  let index = first + $at
  foreach net vcc vee vb d d_n ck ck_n q q_n
    let probe = v({$net})[index]
    echo "node $at $net $&probe"
  end
  foreach net n1 n2 cd ch x tc ed1 ed2 et1a et1b et1c et2a et2b et2c eta etb
    let probe = v(xdut.{$net})[index]
    echo "node $at $net $&probe"
  end
  foreach device f1 f2 d1 d2 t1a t1b t1c t2a t2b t2c qta qtb
    let probe = @q.xdut.x{$device}.qnpn13g2[ic][index]
    echo "current $at $device $&probe"
  end
end
.endc
.end
