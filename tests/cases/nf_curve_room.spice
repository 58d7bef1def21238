* tee attenuator 25, 100, 25 ohm at 27 C, swept as benches/noise_sweep.spice sweeps the macro
.temp 27
vsource source 0 dc 0 ac 1
rsource source in 50
r1 in mid 25
r3 mid 0 100
r2 mid out 25
rload out 0 50 noisy=0
.control
noise v(out) vsource lin 26 0.5g 3g
setplot previous
.include ../../benches/lib/nf.inc
set wr_singlescale
set wr_vecnames
wrdata nf.dat nf_db
.endc
.end
