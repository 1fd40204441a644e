* fc_bias_1: tail bias from a fractional band-gap voltage
* ratio devices are parallel instances, because the kit draws one mismatch area factor per npn13G2 instance
.subckt fc_bias_1 VCC VEE VB
*.PININFO VCC:B VEE:B VB:O

* supply feed
XRN VCC T VEE rppd w=1.63u l=9.3u

* V_BE multiplier, RA over RB
XRA1 T RA1 VEE rppd w=2.74u l=9.3u
XRA2 RA1 RA2 VEE rppd w=2.74u l=9.3u
XRA3 RA2 RA3 VEE rppd w=2.74u l=9.3u
XRA4 RA3 RA4 VEE rppd w=2.74u l=9.3u
XRA5 RA4 RA5 VEE rppd w=2.74u l=9.3u
XRA6 RA5 B VEE rppd w=2.74u l=9.3u
XRB1 B RB1 VEE rppd w=2.6u l=6.18u
XRB2 RB1 RB2 VEE rppd w=2.6u l=6.18u
XRB3 RB2 RB3 VEE rppd w=2.6u l=6.18u
XRB4 RB3 RB4 VEE rppd w=2.6u l=6.18u
XRB5 RB4 RB5 VEE rppd w=2.6u l=6.18u
XRB6 RB5 VEE VEE rppd w=2.6u l=6.18u
XQMA CM B VEE VEE npn13G2 Nx=1
XQMB CM B VEE VEE npn13G2 Nx=1
XQMC CM B VEE VEE npn13G2 Nx=1
XQMD CM B VEE VEE npn13G2 Nx=1
XQME CM B VEE VEE npn13G2 Nx=1
XQMF CM B VEE VEE npn13G2 Nx=1
XQMG CM B VEE VEE npn13G2 Nx=1
XQMH CM B VEE VEE npn13G2 Nx=1

* supply compensation and headroom diode
XRC T CP VEE rppd w=2u l=0.74u
XDC CP CP CM VEE npn13G2 Nx=1

* ptat current out of the multiplier's base, QP2 four times the instances of QP1
XRIN1 T RIN1 VEE rppd w=0.705u l=9.3u
XRIN2 RIN1 P1 VEE rppd w=0.705u l=9.3u
XQP1A P1 P1 VEE VEE npn13G2 Nx=1
XQP1B P1 P1 VEE VEE npn13G2 Nx=1
XQP1C P1 P1 VEE VEE npn13G2 Nx=1
XQP1D P1 P1 VEE VEE npn13G2 Nx=1
XQP2A B P1 E2 VEE npn13G2 Nx=1
XQP2B B P1 E2 VEE npn13G2 Nx=1
XQP2C B P1 E2 VEE npn13G2 Nx=1
XQP2D B P1 E2 VEE npn13G2 Nx=1
XQP2E B P1 E2 VEE npn13G2 Nx=1
XQP2F B P1 E2 VEE npn13G2 Nx=1
XQP2G B P1 E2 VEE npn13G2 Nx=1
XQP2H B P1 E2 VEE npn13G2 Nx=1
XQP2I B P1 E2 VEE npn13G2 Nx=1
XQP2J B P1 E2 VEE npn13G2 Nx=1
XQP2K B P1 E2 VEE npn13G2 Nx=1
XQP2L B P1 E2 VEE npn13G2 Nx=1
XQP2M B P1 E2 VEE npn13G2 Nx=1
XQP2N B P1 E2 VEE npn13G2 Nx=1
XQP2O B P1 E2 VEE npn13G2 Nx=1
XQP2P B P1 E2 VEE npn13G2 Nx=1
XRP E2 VEE VEE rppd w=0.815u l=5u

* beta helper under two level diodes
XDL1 VCC VCC L1 VEE npn13G2 Nx=2
XDL2 L1 L1 HC VEE npn13G2 Nx=2
XQHA HC CP VB VEE npn13G2 Nx=1
XQHB HC CP VB VEE npn13G2 Nx=1
XQHC HC CP VB VEE npn13G2 Nx=1
XQHD HC CP VB VEE npn13G2 Nx=1
XRPD1 VB RPD1 VEE rppd w=1u l=3.7u
XRPD2 RPD1 VEE VEE rppd w=1u l=3.7u
.ends fc_bias_1
