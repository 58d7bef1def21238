SUNTAP bias alone: start-up after a supply ramp from 0 V, with the gates and bias resistors it drives

.include ../ip/lna_bias.spice
.include board.spice

.param tramp=100n
.param t_settle=8u
* forced start: current drawn from the mirror gate line for 1 us after the ramp
.param i_kick=20u
.csparam t_ramp={tramp}
.csparam t_stop={tramp + t_settle}

xdut vbg vcas vbd vdd vss lna_bias
xsupply supply vdd board_vdd
xgnd vss board_vss
vsupply supply 0 pwl(0 0 {tramp} {vdd})

* lna_core on vbg: gate-bias resistor into m1's gate, and the replica stack as ip/lna_core.spice has it
xrbias vbg gate vss sky130_fd_pr__res_high_po w=0.69 l=41
xm1 vss gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=480 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38
xrep2 vbg vcas nrep vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=4 ad=9.28 as=4.64 pd=66.32 ps=33.16
xrep1 nrep vbg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32

* lna_core on vcas: m2's gate and the decoupling to vdd
xm2 vss vcas vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=960 nf=240 ad=139.2 as=140.36 pd=1029.6 ps=1038.18
xcvcas vcas vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* pdet on vbd: bias resistor into the square-law gate and its tap, follower sinks
xrb vbd gdet vss sky130_fd_pr__res_high_po W=0.35 L=100
xmd vss gdet vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctap gdet vdd sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
xms1 vss vbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
xms2 vss vbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48

ikick xdut.pbias 0 pulse(0 {i_kick} {tramp} 10n 10n 1u 1)

.control
set num_threads=1
save i(vsupply)

* forced start gives the operating current
tran 10n $&t_stop 0 20n
let sig = -i(vsupply)
.include lib/start_op.inc

* plain start, timed to 2 % of that current
alter @ikick[pulse] = [ 0 0 0 10e-9 10e-9 1e-6 1 ]
tran 10n $&t_stop 0 20n
let sig = -i(vsupply)
let start_from = t_ramp
.include lib/start_time.inc
let i_operating_ua = 1e6*start_current
print i_operating_ua t_start_us
.endc

.end
