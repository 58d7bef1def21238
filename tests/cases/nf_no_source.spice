* noise run whose source resistor is not named rsource: must fail
vsource source 0 dc 0 ac 1
rgen source in 50
r1 in out 25
rload out 0 50 noisy=0
.control
noise v(out) vsource lin 1 1.5g 1.5g
.include ../../benches/lib/nf.inc
.endc
.end
