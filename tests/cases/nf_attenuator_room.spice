* tee attenuator 25, 100, 25 ohm at 27 C from a 50 ohm source into a noiseless 50 ohm load
.temp 27
vsource source 0 dc 0 ac 1
rsource source in 50
r1 in mid 25
r3 mid 0 100
r2 mid out 25
rload out 0 50 noisy=0
.control
noise v(out) vsource lin 1 1.5g 1.5g
.include ../../benches/lib/nf.inc
.endc
.end
