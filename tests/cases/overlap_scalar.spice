Overlap measurement: a is a single value, not a waveform, which must give no figure

va a 0 pwl(0 0 9.5n 0 10.5n 1.8 14.5n 1.8 15.5n 0)
ra a 0 1k
vb b 0 pwl(0 0 11.5n 0 12.5n 1.8 19.5n 1.8 20.5n 0)
rb b 0 1k

.control
set num_threads=1
tran 0.1n 60n
let overlap_a = v(a)[40]
let overlap_b = v(b)
let overlap_half = 0.9
.include ../../benches/lib/overlap.inc
.endc

.end
