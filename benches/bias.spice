SUNTAP bias record: M1 transconductance and supply current in normal operation at three supplies

.include ../ip/suntap.spice
.include board.spice

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf rfport rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 {vdd}
rrf rfport 0 50
rtone tone 0 50
rclk clk 0 50
rten test_en 0 50
vvref vrefgen 0 0.175
rvref vrefgen vref 50

.control
set num_threads=1
op
let gm1_ms = 1000*@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let id1_ma = 1000*@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let idd_ma = -1000*i(vsupply)
let vds1_v = v(xdut.xcore.casn) - v(lsrc)
* an operating point in the bias's zero state would pass for a figure
if id1_ma lt 1
  echo "Error: bias.spice: M1 carries under 1 mA, the bias did not start"
  quit 1
end
print gm1_ms id1_ma idd_ma vds1_v

* the same part across the supply range
alter vsupply 1.62
op
let idd_1v62_ma = -1000*i(vsupply)
let gm1_1v62_ms = 1000*@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
print idd_1v62_ma gm1_1v62_ms

alter vsupply 1.8
op
let idd_1v80_ma = -1000*i(vsupply)
let gm1_1v80_ms = 1000*@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
print idd_1v80_ma gm1_1v80_ms

alter vsupply 1.98
op
let idd_1v98_ma = -1000*i(vsupply)
let gm1_1v98_ms = 1000*@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
print idd_1v98_ma gm1_1v98_ms
.endc

.end
