* ac run in place of the noise run, so inoise_spectrum is missing: must fail
vsource source 0 dc 0 ac 1
rsource source in 50
r1 in out 25
rload out 0 50 noisy=0
.control
ac lin 1 1.5g 1.5g
.include ../../benches/lib/nf.inc
.endc
.end
