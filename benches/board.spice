* SUNTAP board and package models

* off-chip gate inductor, one value for every corner
.param lg=14.2n
.param lbond=0.75n
.param f0=1.5g
* test-bus load: a short trace and probe, the load every self-test figure assumes
.param catb=2p

* RF input: 22 pF DC block, Lg with Q 30, pad at RFIN, bond wire Ls with Q 20, pad at LSRC
.subckt board_rf port rfin lsrc vss
cdc port dc 22p
lgate dc lgr {lg}
rlgate lgr rfin {2*3.141592653589793*f0*lg/30}
cpadin rfin vss 100f
lbw lsrc bw {lbond}
rbw bw vss {2*3.141592653589793*f0*lbond/20}
cpadls lsrc vss 100f
.ends

* supply through a 1 nH bond wire with Q 20
.subckt board_vdd supply vdd
lvdd supply vb 1n
rvdd vb vdd {2*3.141592653589793*f0*1n/20}
.ends

* loads on the macro's outputs: mixer input, test-bus probe, flag inputs of the tester
.subckt board_load rfout atb pass fail vss
cmix rfout vss 200f
catb atb vss {catb}
cpass pass vss 1p
cfail fail vss 1p
.ends

* test-tone pad
.subckt board_tone tone vss
cpadtone tone vss 100f
.ends
