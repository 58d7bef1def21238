* SUNTAP board and package models
* node 0 is the board's ground; the macro's VSS returns to it through board_vss

* off-chip gate inductor, one value for every corner
.param lg=13.6n
.param lbond=0.75n
.param lvss=0.2n
.param f0=1.5g
* test-bus load: a short trace and probe, the load every self-test figure assumes
.param catb=2p

* RF input: 22 pF DC block, Lg with Q 30 and the bond wire Ls with Q 20 on the board, pads on the chip's VSS
.subckt board_rf port rfin lsrc vss
cdc port dc 22p
lgate dc lgr {lg}
rlgate lgr rfin {2*3.141592653589793*f0*lg/30}
cpadin rfin vss 100f
lbw lsrc bw {lbond}
rbw bw 0 {2*3.141592653589793*f0*lbond/20}
cpadls lsrc vss 100f
.ends

* chip VSS to the board through down-bonds to the paddle, Q 20
.subckt board_vss vss
lvss vss vb {lvss}
rvss vb 0 {2*3.141592653589793*f0*lvss/20}
.ends

* supply through a 1 nH bond wire with Q 20
.subckt board_vdd supply vdd
lvdd supply vb 1n
rvdd vb vdd {2*3.141592653589793*f0*1n/20}
.ends

* loads: the mixer input and the test-bus probe on the chip, the tester's flag inputs on the board
.subckt board_load rfout atb pass fail vss
cmix rfout vss 200f
catb atb vss {catb}
cpass pass 0 1p
cfail fail 0 1p
.ends

* test-tone pad
.subckt board_tone tone vss
cpadtone tone vss 100f
.ends
