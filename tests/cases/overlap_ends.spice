Overlap measurement: both high from the start to 2 ns and from 57 ns to the end at 60 ns, so 5 ns in all and 3 ns at most

* the half level is 30 % of the swing, so each 1 ns edge crosses it 0.3 ns into a rise and 0.7 ns into a fall
va a 0 pwl(0 1.8 1.3n 1.8 2.3n 0 56.7n 0 57.7n 1.8)
ra a 0 1k
vb b 0 pwl(0 1.8 9.5n 1.8 10.5n 0 50n 0 51n 1.8)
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
