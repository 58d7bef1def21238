* amplitude at f0: 0.1 V at 1.5 GHz on 0.3 V, with a 50 mV second harmonic
vfund a 0 sin(0.3 0.1 1.5g 0 0 30)
vharm b a sin(0 0.05 3g)
rload b 0 1k
.control
tran 5p 20n
let f0 = 1.5e9
let sig = v(b)
let amp_from = 4e-9
let amp_to = 4e-9 + 15/f0
.include ../../benches/lib/amp.inc
print amp
.endc
.end
