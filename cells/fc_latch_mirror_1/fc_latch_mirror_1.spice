* fc_latch_mirror_1: current-mirror-controlled D-latch, transparent while CK is high
* the clock followers set n1 and n2, and the diode and mirror on the high node take the tail
.subckt fc_latch_mirror_1 VCC VEE VB D D_N CK CK_N Q Q_N
*.PININFO VCC:B VEE:B VB:I D:I D_N:I CK:I CK_N:I Q:O Q_N:O

* loads
XRL1 Q VCC VEE rppd w=5u l=3.3u
XRL2 Q_N VCC VEE rppd w=5u l=3.3u

* data pair on T1, three instances a side for the offset
XQD1A Q_N D cd VEE npn13G2 Nx=1
XQD1B Q_N D cd VEE npn13G2 Nx=1
XQD1C Q_N D cd VEE npn13G2 Nx=1
XQD2A Q D_N cd VEE npn13G2 Nx=1
XQD2B Q D_N cd VEE npn13G2 Nx=1
XQD2C Q D_N cd VEE npn13G2 Nx=1

* hold pair on T2, two instances a side for the current density
XQH1A Q_N Q ch VEE npn13G2 Nx=1
XQH1B Q_N Q ch VEE npn13G2 Nx=1
XQH2A Q Q_N ch VEE npn13G2 Nx=1
XQH2B Q Q_N ch VEE npn13G2 Nx=1

* clock followers, each with a pull-down that keeps the off one conducting and empties its node
XF1 VCC CK n1 VEE npn13G2 Nx=1
XF2 VCC CK_N n2 VEE npn13G2 Nx=1
XRPD11 VEE RPD11 VEE rppd w=0.75u l=9.3u
XRPD12 RPD12 RPD11 VEE rppd w=0.75u l=9.3u
XRPD13 RPD12 n1 VEE rppd w=0.75u l=9.3u
XRPD21 VEE RPD21 VEE rppd w=0.75u l=9.3u
XRPD22 RPD22 RPD21 VEE rppd w=0.75u l=9.3u
XRPD23 RPD22 n2 VEE rppd w=0.75u l=9.3u

* mirrors, 4:1 to the diode, each instance with its own emitter resistor
XD1 n1 n1 ed1 VEE npn13G2 Nx=1
XT1A cd n1 et1 VEE npn13G2 Nx=1
XT1B cd n1 et1 VEE npn13G2 Nx=1
XT1C cd n1 et1 VEE npn13G2 Nx=1
XT1D cd n1 et1 VEE npn13G2 Nx=1
XRMD1 ed1 x VEE rppd w=2u l=1.03u
XRMT1A et1 x VEE rppd w=2u l=1.03u
XRMT1B et1 x VEE rppd w=2u l=1.03u
XRMT1C et1 x VEE rppd w=2u l=1.03u
XRMT1D et1 x VEE rppd w=2u l=1.03u
XD2 n2 n2 ed2 VEE npn13G2 Nx=1
XT2A ch n2 et2 VEE npn13G2 Nx=1
XT2B ch n2 et2 VEE npn13G2 Nx=1
XT2C ch n2 et2 VEE npn13G2 Nx=1
XT2D ch n2 et2 VEE npn13G2 Nx=1
XRMD2 ed2 x VEE rppd w=2u l=1.03u
XRMT2A et2 x VEE rppd w=2u l=1.03u
XRMT2B et2 x VEE rppd w=2u l=1.03u
XRMT2C et2 x VEE rppd w=2u l=1.03u
XRMT2D et2 x VEE rppd w=2u l=1.03u

* tail: level resistor over five unit sources
XRLV x tc VEE rppd w=4u l=3.32u
XQTA tc VB eta VEE npn13G2 Nx=1
XQTB tc VB etb VEE npn13G2 Nx=1
XQTC tc VB etc VEE npn13G2 Nx=1
XQTD tc VB etd VEE npn13G2 Nx=1
XQTE tc VB ete VEE npn13G2 Nx=1
XREA eta VEE VEE rppd w=2u l=4.88u
XREB etb VEE VEE rppd w=2u l=4.88u
XREC etc VEE VEE rppd w=2u l=4.88u
XRED etd VEE VEE rppd w=2u l=4.88u
XREE ete VEE VEE rppd w=2u l=4.88u
.ends fc_latch_mirror_1
