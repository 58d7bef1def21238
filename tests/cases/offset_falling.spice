Offset measurement: output falls after the edge at +3 mV, so the trip is +2 mV

.include offset_ramp.inc
vout out 0 pwl(0 1.8 131n 1.8 131.3n 0)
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
