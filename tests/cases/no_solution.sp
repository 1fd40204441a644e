node with no dc solution
bloop loop 0 V = v(loop) + 1
rload loop 0 1k
.control
op
let loop_voltage = v(loop)
print loop_voltage
.endc
.end
