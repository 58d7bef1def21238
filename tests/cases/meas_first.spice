* first time above 0.9 V after 30 ns: pulses at 20 ns (too early), 60 ns and 100 ns, so 60 ns
vpulse a 0 pwl(0 0 20n 0 20.1n 1.8 25n 1.8 25.1n 0 60n 0 60.1n 1.8 65n 1.8 65.1n 0 100n 0 100.1n 1.8 105n 1.8 105.1n 0)
rload a 0 1k
.control
tran 0.05n 120n
let first_cond = v(a) gt 0.9
let first_from = 30e-9
.include ../../benches/lib/first.inc
let first_pulse = first
let first_from = 110e-9
.include ../../benches/lib/first.inc
let no_pulse = first
print first_pulse no_pulse
.endc
.end
