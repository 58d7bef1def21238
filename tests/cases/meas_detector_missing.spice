* the detector measurement without its atb_load probe must fail
vvss vss 0 sin(0 4m 1.5g)
vstep a vss pwl(0 0.8 100n 0.8 100.01n 0.7)
rfilter a atb 5k
cfilter atb vss 1p
.control
tran 10p 200n 0 10p
let det_inj = 100e-9
.include ../../benches/lib/detector.inc
print det_base det_final det_step det_settle atb_ripple_mv
.endc
.end
