* settling of a 100 mV fall with a 10 ns time constant from 50 ns: 10 ns * ln(20) = 29.96 ns into a 5 % band
vstep a 0 pwl(0 1 50n 1 50.01n 0.9)
rfilter a b 10k
cfilter b 0 1p
.control
tran 0.05n 150n
let sig = v(b)
let settle_final = 0.9
let settle_band = 0.005
let settle_from = 50e-9
let settle_to = 140e-9
.include ../../benches/lib/settle.inc
print settle
.endc
.end
