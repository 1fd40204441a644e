npn13G2 measure that cannot cross
vdrive drive 0 0.8
vdiode drive diode 0
xdiode diode diode 0 0 npn13G2 Nx=1
.control
dc vdrive 0.60 0.70 1m
meas dc vbe_diode_600u find v(drive) when i(vdiode)=0.6m
print vbe_diode_600u
.endc
.end
