* fc_mux2_1: 2:1 clock mux, Y = S ? B : A, select on the lower level of a two-level stack
* the select followers shift S and S_N one V_BE down onto the lower pair, and a level diode puts
* the tail at VCC - 3 V_BE
.subckt fc_mux2_1 VCC VEE VB A A_N B B_N S S_N Y Y_N
*.PININFO VCC:B VEE:B VB:I A:I A_N:I B:I B_N:I S:I S_N:I Y:O Y_N:O

* loads
XRL1 Y VCC VEE rppd w=2u l=5.38u
XRL2 Y_N VCC VEE rppd w=2u l=5.38u

* upper pairs, one for each clock
XQA1 Y_N A ea VEE npn13G2 Nx=1
XQA2 Y A_N ea VEE npn13G2 Nx=1
XQB1 Y_N B eb VEE npn13G2 Nx=1
XQB2 Y B_N eb VEE npn13G2 Nx=1

* select followers with their pull-downs
XFS VCC S sp VEE npn13G2 Nx=1
XFSN VCC S_N sn VEE npn13G2 Nx=1
XRPD11 VEE RPD11 VEE rppd w=0.5u l=9.3u
XRPD12 RPD12 RPD11 VEE rppd w=0.5u l=9.3u
XRPD13 RPD12 RPD13 VEE rppd w=0.5u l=9.3u
XRPD14 RPD14 RPD13 VEE rppd w=0.5u l=9.3u
XRPD15 RPD14 sp VEE rppd w=0.5u l=9.3u
XRPD21 VEE RPD21 VEE rppd w=0.5u l=9.3u
XRPD22 RPD22 RPD21 VEE rppd w=0.5u l=9.3u
XRPD23 RPD22 RPD23 VEE rppd w=0.5u l=9.3u
XRPD24 RPD24 RPD23 VEE rppd w=0.5u l=9.3u
XRPD25 RPD24 sn VEE rppd w=0.5u l=9.3u

* lower pair: S_N selects A, S selects B
XQSA ea sn cl VEE npn13G2 Nx=1
XQSB eb sp cl VEE npn13G2 Nx=1

* level diode over the unit tail
XQL cl cl tc VEE npn13G2 Nx=1
XQT tc VB et VEE npn13G2 Nx=1
XRE et VEE VEE rppd w=2u l=4.88u
.ends fc_mux2_1
