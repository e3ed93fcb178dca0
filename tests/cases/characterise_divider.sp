Resistor divider for the ngspice run tests
* ======================================================================
* characterise_divider.sp   Divider that solves at once
* ======================================================================

v1 a 0 1.8
r1 a x 1k
r2 x 0 1k

.control
op
print v(x)
quit
.endc
.end
