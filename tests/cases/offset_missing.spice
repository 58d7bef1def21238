Offset measurement: no output vector, which must give no figure

.include offset_ramp.inc

.control
set num_threads=1
tran 0.1n 200n
let offset_clk = v(clk)
let offset_diff = v(diff)
let offset_half = 0.9
.include ../../benches/lib/offset.inc
.endc

.end
