* amplitude with no signal vector defined: must fail
vfund a 0 sin(0.3 0.1 1.5g)
rload a 0 1k
.control
tran 5p 20n
let f0 = 1.5e9
let amp_from = 4e-9
let amp_to = 14e-9
.include ../../benches/lib/amp.inc
print amp
.endc
.end
