* fc_latch_stack_1: two-level stacked ECL D-latch, transparent while CK is high
* data and hold pairs take E-level bases, the clock pair takes CK shifted one V_BE lower
.subckt fc_latch_stack_1 VCC VEE VB D D_N CK CK_N Q Q_N
*.PININFO VCC:B VEE:B VB:I D:I D_N:I CK:I CK_N:I Q:O Q_N:O

* loads
XRL1 y VCC VEE rppd w=2u l=5.65u
XRL2 y_n VCC VEE rppd w=2u l=5.65u

* data pair, two instances a side for the offset
XQD1A y_n D ed VEE npn13G2 Nx=1
XQD2A y D_N ed VEE npn13G2 Nx=1
XQD1B y_n D ed VEE npn13G2 Nx=1
XQD2B y D_N ed VEE npn13G2 Nx=1

* hold pair on the output followers, two instances a side for 0.3 mA each
XQH1A y_n Q eh VEE npn13G2 Nx=1
XQH1B y_n Q eh VEE npn13G2 Nx=1
XQH2A y Q_N eh VEE npn13G2 Nx=1
XQH2B y Q_N eh VEE npn13G2 Nx=1

* output followers and their pull-downs
XFQ1 VCC y Q VEE npn13G2 Nx=1
XFQ2 VCC y_n Q_N VEE npn13G2 Nx=1
XRPQ11 VEE RPQ11 VEE rppd w=0.5u l=9.3u
XRPQ12 RPQ11 Q VEE rppd w=0.5u l=9.3u
XRPQ21 VEE RPQ21 VEE rppd w=0.5u l=9.3u
XRPQ22 RPQ21 Q_N VEE rppd w=0.5u l=9.3u

* clock shifters under one level diode, with pull-downs
XDC VCC VCC cd VEE npn13G2 Nx=1
XFC1 cd CK cks VEE npn13G2 Nx=1
XFC2 cd CK_N cks_n VEE npn13G2 Nx=1
XRPC11 VEE RPC11 VEE rppd w=0.5u l=9.3u
XRPC12 RPC11 cks VEE rppd w=0.5u l=9.3u
XRPC21 VEE RPC21 VEE rppd w=0.5u l=9.3u
XRPC22 RPC21 cks_n VEE rppd w=0.5u l=9.3u

* clock pair
XQC1 ed cks et VEE npn13G2 Nx=1
XQC2 eh cks_n et VEE npn13G2 Nx=1

* tail, one unit source
XQT et VB ete VEE npn13G2 Nx=1
XRE ete VEE VEE rppd w=2u l=4.88u
.ends fc_latch_stack_1
