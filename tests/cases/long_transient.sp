rc section run far longer than the time limit
vin in 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 1f
.control
tran 0.1p 10u
print v(out)[0]
.endc
.end
