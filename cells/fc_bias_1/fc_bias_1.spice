* fc_bias_1: tail bias from a fractional band-gap voltage
.subckt fc_bias_1 VCC VEE VB

* supply feed
XRN VCC T VEE rppd w=1.63u l=9.3u

* V_BE multiplier
XRA1 T RA1 VEE rppd w=0.825u l=9.3u
XRA2 RA1 B VEE rppd w=0.825u l=9.3u
XRB1 B RB1 VEE rppd w=1.195u l=9.3u
XRB2 RB1 VEE VEE rppd w=1.195u l=9.3u
XQM CM B VEE VEE npn13G2 Nx=2

* supply compensation and headroom diode
XRC T CP VEE rppd w=2u l=1.23u
XDC CP CP CM VEE npn13G2 Nx=1

* ptat current out of the multiplier's base
XRIN1 T RIN1 VEE rppd w=0.705u l=9.3u
XRIN2 RIN1 P1 VEE rppd w=0.705u l=9.3u
XQP1 P1 P1 VEE VEE npn13G2 Nx=1
XQP2 B P1 E2 VEE npn13G2 Nx=1
XRP E2 VEE VEE rppd w=0.815u l=6.5u

* beta helper under two level diodes
XDL1 VCC VCC L1 VEE npn13G2 Nx=2
XDL2 L1 L1 HC VEE npn13G2 Nx=2
XQH HC CP VB VEE npn13G2 Nx=4
XRPD1 VB RPD1 VEE rppd w=1u l=3.7u
XRPD2 RPD1 VEE VEE rppd w=1u l=3.7u
.ends fc_bias_1
