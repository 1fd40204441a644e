npn13G2 base-emitter voltage at 0.3 and 0.6 mA per Nx, and at 0.8 mA for the mirror latch's data pair
.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1
* one shared sweep drives three Nx=1 devices: diode-connected, and at a fixed
* V_CE of 0.3 V (coolest, highest V_BE) and 1.4 V (hottest, lowest V_BE)

vdrive drive 0 0.8

vdiode drive diode 0
xdiode diode diode 0 0 npn13G2 Nx=1

vbase03 drive base03 0
vcoll03 coll03 0 0.3
xvce03 coll03 base03 0 0 npn13G2 Nx=1

vbase14 drive base14 0
vcoll14 coll14 0 1.4
xvce14 coll14 base14 0 0 npn13G2 Nx=1

.control
* a voltage sweep converges at every corner where current forcing with self-heating does not
dc vdrive 0.60 1.0 1m

meas dc vbe_diode_300u find v(drive) when i(vdiode)=0.3m
meas dc vbe_diode_600u find v(drive) when i(vdiode)=0.6m
meas dc vbe_vce03_300u find v(drive) when i(vcoll03)=-0.3m
meas dc vbe_vce03_600u find v(drive) when i(vcoll03)=-0.6m
meas dc vbe_vce03_800u find v(drive) when i(vcoll03)=-0.8m
meas dc vbe_vce14_300u find v(drive) when i(vcoll14)=-0.3m
meas dc vbe_vce14_600u find v(drive) when i(vcoll14)=-0.6m

meas dc ib_vce03_300u find i(vbase03) when i(vcoll03)=-0.3m
meas dc ib_vce03_600u find i(vbase03) when i(vcoll03)=-0.6m
meas dc ib_vce14_300u find i(vbase14) when i(vcoll14)=-0.3m
meas dc ib_vce14_600u find i(vbase14) when i(vcoll14)=-0.6m

let beta_vce03_300u = 0.3m / ib_vce03_300u
let beta_vce03_600u = 0.6m / ib_vce03_600u
let beta_vce14_300u = 0.3m / ib_vce14_300u
let beta_vce14_600u = 0.6m / ib_vce14_600u
print beta_vce03_300u
print beta_vce03_600u
print beta_vce14_300u
print beta_vce14_600u
.endc

.end
