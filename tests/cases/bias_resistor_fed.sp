resistor-fed replica bias of the first plan, with 24 unit sources
vcc VCC 0 {vdd}
vee VEE 0 0
vcol vcol VEE 1.1
xref VCC X VEE rppd w=1u l=10u
xqr X VB ER VEE npn13G2 Nx=1
xrr ER VEE VEE rppd w=1u l=2.3u
xdl1 VCC VCC L1 VEE npn13G2 Nx=2
xdl2 L1 L1 HC VEE npn13G2 Nx=2
xqh HC X VB VEE npn13G2 Nx=4
xrpd VB VEE VEE rppd w=1u l=7.4u
.subckt unit_source vb vee vc
xq vc vb e vee npn13G2 Nx=1
xre e vee vee rppd w=1u l=2.3u
.ends unit_source
xs1 VB VEE vcol unit_source
xs2 VB VEE vcol unit_source
xs3 VB VEE vcol unit_source
xs4 VB VEE vcol unit_source
xs5 VB VEE vcol unit_source
xs6 VB VEE vcol unit_source
xs7 VB VEE vcol unit_source
xs8 VB VEE vcol unit_source
xs9 VB VEE vcol unit_source
xs10 VB VEE vcol unit_source
xs11 VB VEE vcol unit_source
xs12 VB VEE vcol unit_source
xs13 VB VEE vcol unit_source
xs14 VB VEE vcol unit_source
xs15 VB VEE vcol unit_source
xs16 VB VEE vcol unit_source
xs17 VB VEE vcol unit_source
xs18 VB VEE vcol unit_source
xs19 VB VEE vcol unit_source
xs20 VB VEE vcol unit_source
xs21 VB VEE vcol unit_source
xs22 VB VEE vcol unit_source
xs23 VB VEE vcol unit_source
xs24 VB VEE vcol unit_source
.control
op
let vre = v(xs1.e)
echo "vre = $&vre"
.endc
.end
