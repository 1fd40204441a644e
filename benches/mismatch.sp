one npn13G2 and two rppd ratios under the kit's mismatch sections
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1
i1 0 d 0.6m
xq d d 0 0 npn13G2 Nx=1

* R_L over R_E at 1 um and 2 um width, each fed 1 mA
il1 0 l1 1m
xl1 l1 0 0 rppd w=1u l=2.63u
ie1 0 e1 1m
xe1 e1 0 0 rppd w=1u l=2.3u
il2 0 l2 1m
xl2 l2 0 0 rppd w=2u l=5.52u
ie2 0 e2 1m
xe2 e2 0 0 rppd w=2u l=4.88u

.control
op
let vbe_600u = v(d)
let ratio_w1 = v(l1) / v(e1)
let ratio_w2 = v(l2) / v(e2)
echo "vbe_600u = $&vbe_600u"
echo "ratio_w1 = $&ratio_w1"
echo "ratio_w2 = $&ratio_w2"
.endc
.end
