* a glitch out of the band from 100 to 105 ns: settled only after it, about 55 ns
vstep a 0 pwl(0 1 50n 1 50.01n 0.9 100n 0.9 100.01n 0.95 105n 0.95 105.01n 0.9)
rfilter a b 100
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
