Overlap measurement: a is high from 9.8 to 15.2 ns and b from 12.2 to 20.2 ns, so both are for exactly 3 ns

* the half level is 30 % of the swing, so each 1 ns edge crosses it 0.3 ns into a rise and 0.7 ns into a fall
va a 0 pwl(0 0 9.5n 0 10.5n 1.8 14.5n 1.8 15.5n 0)
ra a 0 1k
vb b 0 pwl(0 0 11.9n 0 12.9n 1.8 19.5n 1.8 20.5n 0)
rb b 0 1k

.control
set num_threads=1
tran 0.5n 30n
let overlap_a = v(a)
let overlap_b = v(b)
let overlap_half = 0.54
.include ../../benches/lib/overlap.inc
.endc

.end
