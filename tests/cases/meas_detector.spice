* detector step, settling and ATB ripple: a 100 mV falling step at 100 ns through 5 ns into a 5 % band
* (5 ns * ln 20 = 14.98 ns), on a chip ground that swings 4 mV at 1.5 GHz against the board's ground
vvss vss 0 sin(0 4m 1.5g)
vstep a vss pwl(0 0.8 100n 0.8 100.01n 0.7)
rfilter a atb 5k
cfilter atb vss 1p
eatbload atb_load 0 atb vss 1
.control
tran 10p 200n 0 10p
let det_inj = 100e-9
.include ../../benches/lib/detector.inc
print det_base det_final det_step det_settle atb_ripple_mv
.endc
.end
