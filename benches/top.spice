SUNTAP whole circuit in normal operation, -40 dBm at the RF port

.include ../ip/suntap.spice
.include board.spice

* a 50 ohm generator of available power P has a peak EMF of 2 sqrt(2 50 P)
.param rf_dbm=-40
.param a_rf={2*sqrt(100*1e-3*10**(rf_dbm/10))}

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf rfport rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 {vdd}

* RF generator and the 50 ohm output port behind a bias tee
varf arf 0 {a_rf}
brf rfemf 0 v = v(arf)*sin(2*pi*{f0}*time)
rrf rfemf rfport 50
cblock rfout outport 100p
rport outport 0 50

* test pins idle: tone generator off, clock and test enable low
rtone tone 0 50
rclk clk 0 50
rten test_en 0 50
vvref vrefgen 0 0.175
rvref vrefgen vref 50

.control
set num_threads=1
save v(supply) v(arf) v(outport) i(vsupply)
let f0 = 1.5e9
tran 20p 30n 0 20p

let sig = v(outport)
let amp_from = 10e-9
let amp_to = amp_from + 30/f0
.include lib/amp.inc
* gain over the incident wave, half the EMF
let gain_db = 20*log10(amp/(v(arf)[0]/2))

meas tran supply_current avg i(vsupply) from=$&amp_from to=$&amp_to
let power_mw = -1000*v(supply)[0]*supply_current
print gain_db power_mw
.endc

.end
