Offset measurement: output rises after the second edge, so the trip is -8 mV

.include offset_ramp.inc
vout out 0 pwl(0 0 31n 0 31.3n 1.8)
rout out 0 1k

.control
set num_threads=1
tran 0.1n 200n
let offset_clk = v(clk)
let offset_out = v(out)
let offset_diff = v(diff)
let offset_half = 0.9
.include ../../benches/lib/offset.inc
.endc

.end
