SUNTAP comparator offset, one mismatch sample, input ramp with the comparator clocked

.include ../ip/sarm.spice

* detbuf sits about 0.96 V below the supply at every corner
.param cm={vdd - 0.96}

* ramp and clocking
.param span=32m
.param period=20n
.param high=4n
.param edges=80

vsupply vdd 0 {vdd}

* hold node as bline builds it: hold and threshold caps, charged once by the operating point
vhold holdsrc 0 {cm}
rhold holdsrc hold 1g
xchold hold 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
xcthr hold 0 sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85
cwhold hold 0 5f

* detbuf as a follower output, ramped down so that comp rises once
vdet detsrc 0 pwl(0 {cm + span/2} {edges*period} {cm - span/2})
rdet detsrc detbuf 1.5k
cwdetbuf detbuf 0 10f

* clock from the sequencer's output buffer
* the 16 ns low phase lets inf settle again after each decision, as the long gaps of the real sequence do
vclk clksrc 0 pulse(0 {vdd} {period/2} 100p 100p {high} {period})
rclk clksrc clka 50
xbclk clka 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xcmp hold detbuf cmp_clk comp vdd 0 sarm

* sequencer input buffer as the load
xbcomp comp 0 0 vdd vdd comp_seq sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vdd cmp_clk comp holdsrc detsrc
tran 0.5n 1.61u
let offset_clk = v(cmp_clk)
let offset_out = v(comp)
let offset_diff = v(holdsrc) - v(detsrc)
let offset_half = v(vdd)[0]/2
.include lib/offset.inc
.endc

.end
