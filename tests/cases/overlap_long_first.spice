Overlap measurement: a 3 ns stretch (10 to 13 ns) before a 1 ns one (44 to 45 ns), so 4 ns in all and 3 ns at most

va a 0 pwl(0 0 9.5n 0 10.5n 1.8 19.5n 1.8 20.5n 0 39.5n 0 40.5n 1.8 44.5n 1.8 45.5n 0)
ra a 0 1k
vb b 0 pwl(0 0 6.5n 0 7.5n 1.8 12.5n 1.8 13.5n 0 43.5n 0 44.5n 1.8 49.5n 1.8 50.5n 0)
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
