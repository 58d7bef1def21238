SUNTAP noise figure from 0.5 to 3 GHz in normal operation, .noise estimate

.include ../ip/suntap.spice
.include board.spice

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf port1 rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 {vdd}

* 50 ohm source, and the output port as a noiseless 50 ohm load behind a dc block
vsource source 0 dc 0 ac 1
rsource source port1 50
cblock rfout port2 100n
rport2 port2 0 50 noisy=0

* test pins idle: tone terminated, clock and test enable low
rtone tone 0 50
rclk clk 0 50
rten test_en 0 50
vvref vrefgen 0 0.175
rvref vrefgen vref 50

.control
set num_threads=1

* sweep in 100 MHz steps, so 1.5 GHz is one of its points
* a noise sweep leaves its integrated plot current, and the spectra are in the one before it
noise v(port2) vsource lin 26 0.5g 3g
setplot previous
.include lib/nf.inc
set wr_singlescale
set wr_vecnames
wrdata nf.dat nf_db

* spot figure
noise v(port2) vsource lin 1 1.5g 1.5g
.include lib/nf.inc
.endc

.end
