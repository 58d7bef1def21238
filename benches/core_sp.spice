lna_core s-parameters in the board, 50 ohm ports, bias from bench replicas in place of lna_bias

.include ../ip/lna_core.spice
.include ../ip/ind_ld.spice
.include ../ip/decap.spice
.include board.spice

xdut rfin lsrc rfout vbg vcas vdd vss lna_core
xld vdd rfout vss ind_ld
xdecap vdd vss decap
xrf port1 rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout vss 0 0 vss board_load
xgnd vss board_vss

vsupply supply 0 {vdd}

* vbg from the core's own replica stack, fed with lna_bias's four units
ibg vdd vbg dc {232u*4/3}
xcvbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vcas from one m2 finger at the replica's current density on lna_bias's 13 kohm
icas vdd vcas dc {232u/6}
xcas vcas vcas ncas vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcas ncas vss vss sky130_fd_pr__res_high_po w=0.69 l=27

* ports at the board side of the dc block and at rfout, the output one behind a dc block
v1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock rfout port2 100n
v2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 1 1.5g 1.5g
set spot_plot = $curplot
sp dec 40 10meg 10g
set sweep_plot = $curplot
.include lib/sparams.inc
.endc

.end
