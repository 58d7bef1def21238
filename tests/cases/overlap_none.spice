Overlap measurement: a and b take turns and never overlap, so 0 ns

* the half level is 30 % of the swing, so each 1 ns edge crosses it 0.3 ns into a rise and 0.7 ns into a fall
va a 0 pwl(0 0 9.5n 0 10.5n 1.8 14.5n 1.8 15.5n 0 39.5n 0 40.5n 1.8 44.5n 1.8 45.5n 0)
ra a 0 1k
vb b 0 pwl(0 0 19.5n 0 20.5n 1.8 29.5n 1.8 30.5n 0)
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
