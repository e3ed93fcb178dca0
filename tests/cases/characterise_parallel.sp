Two ideal sources of different value in parallel
* ======================================================================
* characterise_parallel.sp   Deck with no operating point
* ======================================================================

v1 a 0 1.8
v2 a 0 1.0
r1 a 0 1k

.control
op
print v(a)
quit
.endc
.end
