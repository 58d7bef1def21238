Overlap measurement: a 3 ns stretch (9.8 to 12.8 ns) before a 1 ns one (43.8 to 44.8 ns), so 4 ns in all and 3 ns at most

* the half level is 30 % of the swing, so each 1 ns edge crosses it 0.3 ns into a rise and 0.7 ns into a fall
va a 0 pwl(0 0 9.5n 0 10.5n 1.8 19.5n 1.8 20.5n 0 39.5n 0 40.5n 1.8 44.1n 1.8 45.1n 0)
ra a 0 1k
vb b 0 pwl(0 0 6.5n 0 7.5n 1.8 12.1n 1.8 13.1n 0 43.5n 0 44.5n 1.8 49.5n 1.8 50.5n 0)
rb b 0 1k

.control
set num_threads=1
tran 0.5n 60n
let overlap_a = v(a)
let overlap_b = v(b)
let overlap_half = 0.54
.include ../../benches/lib/overlap.inc
.endc

.end
