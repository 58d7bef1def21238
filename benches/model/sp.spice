* s-parameters at 1.5 GHz with 50 ohm ports, the mixer load present

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf port1 rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 {vdd}

v1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock rfout port2 100n
v2 port2 0 dc 0 ac 0 portnum 2 z0 50

rtone tone 0 50
rclk clk 0 50
rten test_en 0 50
vvref vrefgen 0 0.175
rvref vrefgen vref 50

.control
set num_threads=1
sp lin 1 1.5g 1.5g
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
echo "small s21 $&s21_re $&s21_im"
.endc

.end
