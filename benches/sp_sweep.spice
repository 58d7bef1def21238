SUNTAP s-parameter curves from 10 MHz to 10 GHz, 50 ohm ports with the mixer load present

.include ../ip/suntap.spice
.include board.spice

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf port1 rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 {vdd}

* ports at the board side of the dc block and at rfout, the output one behind a dc block
v1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock rfout port2 100n
v2 port2 0 dc 0 ac 0 portnum 2 z0 50

* test pins idle: tone terminated, clock and test enable low
rtone tone 0 50
rclk clk 0 50
rten test_en 0 50
vvref vrefgen 0 0.175
rvref vrefgen vref 50

.control
set num_threads=1
sp lin 1 1.5g 1.5g
set spot_plot = $curplot
sp dec 40 10meg 10g
set sweep_plot = $curplot
.include lib/sp_curves.inc
.endc

.end
