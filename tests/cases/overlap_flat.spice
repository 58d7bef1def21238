Overlap measurement: both inputs stay low, as a probe of a dead net does, which must give no figure

va a 0 pwl(0 0 60n 0)
ra a 0 1k
vb b 0 pwl(0 0 60n 0)
rb b 0 1k

.control
set num_threads=1
tran 0.1n 60n
let overlap_a = v(a)
let overlap_b = v(b)
let overlap_half = 0.9
.include ../../benches/lib/overlap.inc
.endc

.end
