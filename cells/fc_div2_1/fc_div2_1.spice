* fc_div2_1: divide-by-2 of two current-mirror-controlled latches, Q toggles on the rising edge of CK
* the master is transparent while CK is low and the slave while CK is high; the slave's Q_N is the
* master's D, and the master's outputs M and M_N are the slave's data
.subckt fc_div2_1 VCC VEE VB CK CK_N Q Q_N
*.PININFO VCC:B VEE:B VB:I CK:I CK_N:I Q:O Q_N:O

* master loads
XMRL1 M VCC VEE rppd w=5u l=3.465u
XMRL2 M_N VCC VEE rppd w=5u l=3.465u

* master data pair on its T1, D = Q_N and D_N = Q
XMQD1A M_N Q_N mcd VEE npn13G2 Nx=1
XMQD1B M_N Q_N mcd VEE npn13G2 Nx=1
XMQD1C M_N Q_N mcd VEE npn13G2 Nx=1
XMQD2A M Q mcd VEE npn13G2 Nx=1
XMQD2B M Q mcd VEE npn13G2 Nx=1
XMQD2C M Q mcd VEE npn13G2 Nx=1

* master hold pair on its T2
XMQH1A M_N M mch VEE npn13G2 Nx=1
XMQH1B M_N M mch VEE npn13G2 Nx=1
XMQH2A M M_N mch VEE npn13G2 Nx=1
XMQH2B M M_N mch VEE npn13G2 Nx=1

* master clock followers: CK_N steers the data pair, so the master is transparent while CK is low
* pull-downs of half the latch's resistance, which empty the node of a mirror that turns off sooner
XMF1 VCC CK_N mn1 VEE npn13G2 Nx=1
XMF2 VCC CK mn2 VEE npn13G2 Nx=1
XMRPD11 VEE MRPD11 VEE rppd w=1.5u l=9.3u
XMRPD12 MRPD12 MRPD11 VEE rppd w=1.5u l=9.3u
XMRPD13 MRPD12 mn1 VEE rppd w=1.5u l=9.3u
XMRPD21 VEE MRPD21 VEE rppd w=1.5u l=9.3u
XMRPD22 MRPD22 MRPD21 VEE rppd w=1.5u l=9.3u
XMRPD23 MRPD22 mn2 VEE rppd w=1.5u l=9.3u

* master mirrors, 4:1 to the diode, each instance with its own emitter resistor
XMD1 mn1 mn1 med1 VEE npn13G2 Nx=1
XMT1A mcd mn1 met1 VEE npn13G2 Nx=1
XMT1B mcd mn1 met1 VEE npn13G2 Nx=1
XMT1C mcd mn1 met1 VEE npn13G2 Nx=1
XMT1D mcd mn1 met1 VEE npn13G2 Nx=1
XMRMD1 med1 mx VEE rppd w=2u l=1.03u
XMRMT1A met1 mx VEE rppd w=2u l=1.03u
XMRMT1B met1 mx VEE rppd w=2u l=1.03u
XMRMT1C met1 mx VEE rppd w=2u l=1.03u
XMRMT1D met1 mx VEE rppd w=2u l=1.03u
XMD2 mn2 mn2 med2 VEE npn13G2 Nx=1
XMT2A mch mn2 met2 VEE npn13G2 Nx=1
XMT2B mch mn2 met2 VEE npn13G2 Nx=1
XMT2C mch mn2 met2 VEE npn13G2 Nx=1
XMT2D mch mn2 met2 VEE npn13G2 Nx=1
XMRMD2 med2 mx VEE rppd w=2u l=1.03u
XMRMT2A met2 mx VEE rppd w=2u l=1.03u
XMRMT2B met2 mx VEE rppd w=2u l=1.03u
XMRMT2C met2 mx VEE rppd w=2u l=1.03u
XMRMT2D met2 mx VEE rppd w=2u l=1.03u

* master tail: level resistor over five unit sources
XMRLV mx mtc VEE rppd w=4u l=3.32u
XMQTA mtc VB meta VEE npn13G2 Nx=1
XMQTB mtc VB metb VEE npn13G2 Nx=1
XMQTC mtc VB metc VEE npn13G2 Nx=1
XMQTD mtc VB metd VEE npn13G2 Nx=1
XMQTE mtc VB mete VEE npn13G2 Nx=1
XMREA meta VEE VEE rppd w=2u l=4.88u
XMREB metb VEE VEE rppd w=2u l=4.88u
XMREC metc VEE VEE rppd w=2u l=4.88u
XMRED metd VEE VEE rppd w=2u l=4.88u
XMREE mete VEE VEE rppd w=2u l=4.88u

* slave loads
XSRL1 Q VCC VEE rppd w=5u l=3.465u
XSRL2 Q_N VCC VEE rppd w=5u l=3.465u

* slave data pair on its T1, D = M and D_N = M_N
XSQD1A Q_N M scd VEE npn13G2 Nx=1
XSQD1B Q_N M scd VEE npn13G2 Nx=1
XSQD1C Q_N M scd VEE npn13G2 Nx=1
XSQD2A Q M_N scd VEE npn13G2 Nx=1
XSQD2B Q M_N scd VEE npn13G2 Nx=1
XSQD2C Q M_N scd VEE npn13G2 Nx=1

* slave hold pair on its T2
XSQH1A Q_N Q sch VEE npn13G2 Nx=1
XSQH1B Q_N Q sch VEE npn13G2 Nx=1
XSQH2A Q Q_N sch VEE npn13G2 Nx=1
XSQH2B Q Q_N sch VEE npn13G2 Nx=1

* slave clock followers: CK steers the data pair, so the slave is transparent while CK is high
XSF1 VCC CK sn1 VEE npn13G2 Nx=1
XSF2 VCC CK_N sn2 VEE npn13G2 Nx=1
XSRPD11 VEE SRPD11 VEE rppd w=1.5u l=9.3u
XSRPD12 SRPD12 SRPD11 VEE rppd w=1.5u l=9.3u
XSRPD13 SRPD12 sn1 VEE rppd w=1.5u l=9.3u
XSRPD21 VEE SRPD21 VEE rppd w=1.5u l=9.3u
XSRPD22 SRPD22 SRPD21 VEE rppd w=1.5u l=9.3u
XSRPD23 SRPD22 sn2 VEE rppd w=1.5u l=9.3u

* slave mirrors
XSD1 sn1 sn1 sed1 VEE npn13G2 Nx=1
XST1A scd sn1 set1 VEE npn13G2 Nx=1
XST1B scd sn1 set1 VEE npn13G2 Nx=1
XST1C scd sn1 set1 VEE npn13G2 Nx=1
XST1D scd sn1 set1 VEE npn13G2 Nx=1
XSRMD1 sed1 sx VEE rppd w=2u l=1.03u
XSRMT1A set1 sx VEE rppd w=2u l=1.03u
XSRMT1B set1 sx VEE rppd w=2u l=1.03u
XSRMT1C set1 sx VEE rppd w=2u l=1.03u
XSRMT1D set1 sx VEE rppd w=2u l=1.03u
XSD2 sn2 sn2 sed2 VEE npn13G2 Nx=1
XST2A sch sn2 set2 VEE npn13G2 Nx=1
XST2B sch sn2 set2 VEE npn13G2 Nx=1
XST2C sch sn2 set2 VEE npn13G2 Nx=1
XST2D sch sn2 set2 VEE npn13G2 Nx=1
XSRMD2 sed2 sx VEE rppd w=2u l=1.03u
XSRMT2A set2 sx VEE rppd w=2u l=1.03u
XSRMT2B set2 sx VEE rppd w=2u l=1.03u
XSRMT2C set2 sx VEE rppd w=2u l=1.03u
XSRMT2D set2 sx VEE rppd w=2u l=1.03u

* slave tail
XSRLV sx stc VEE rppd w=4u l=3.32u
XSQTA stc VB seta VEE npn13G2 Nx=1
XSQTB stc VB setb VEE npn13G2 Nx=1
XSQTC stc VB setc VEE npn13G2 Nx=1
XSQTD stc VB setd VEE npn13G2 Nx=1
XSQTE stc VB sete VEE npn13G2 Nx=1
XSREA seta VEE VEE rppd w=2u l=4.88u
XSREB setb VEE VEE rppd w=2u l=4.88u
XSREC setc VEE VEE rppd w=2u l=4.88u
XSRED setd VEE VEE rppd w=2u l=4.88u
XSREE sete VEE VEE rppd w=2u l=4.88u
.ends fc_div2_1
