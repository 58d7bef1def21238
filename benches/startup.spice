SUNTAP bias start-up after a supply ramp from 0 V

.include ../ip/suntap.spice
.include board.spice

.param tramp=100n
.param t_settle=8u
* forced start: current drawn from the reference's PMOS gate line for 1 us after the ramp
.param i_kick=20u
.csparam t_ramp={tramp}
.csparam t_stop={tramp + t_settle}

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf rfport rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rrf rfport 0 50
rtone tone 0 50
rclk clk 0 50
rten test_en 0 50
vvref vrefgen 0 0.175
rvref vrefgen vref 50

ikick xdut.xbias.pbias 0 pulse(0 {i_kick} {tramp} 10n 10n 1u 1)

.control
set num_threads=1
save v(supply) i(vsupply)

* forced start gives the operating current
tran 10n $&t_stop 0 20n
let t_end = time[length(time) - 1]
let op_from = t_end - 1e-6
meas tran op_current avg i(vsupply) from=$&op_from to=$&t_end
* the first plot's vectors are out of reach after the next run
let i_forced = -op_current
set i_operating = $&i_forced

* plain start, timed to 2 % of that current
alter @ikick[pulse] = [ 0 0 0 10e-9 10e-9 1e-6 1 ]
tran 10n $&t_stop 0 20n
let sig = -i(vsupply)
let i_operating = $i_operating
let settle_final = i_operating
let settle_band = 0.02*i_operating
let settle_from = t_ramp
let settle_to = time[length(time) - 1]
.include lib/settle.inc
let t_start_us = 1e6*settle
print i_operating t_start_us
.endc

.end
