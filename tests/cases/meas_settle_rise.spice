* the same settling on a rising edge from 0.9 V to 1 V: 29.96 ns
vstep a 0 pwl(0 0.9 50n 0.9 50.01n 1)
rfilter a b 10k
cfilter b 0 1p
.control
tran 0.05n 150n
let sig = v(b)
let settle_final = 1
let settle_band = 0.005
let settle_from = 50e-9
let settle_to = 140e-9
.include ../../benches/lib/settle.inc
print settle
.endc
.end
