.subckt tone_inj tone core en vdd vss

* pad switch, about 140 ohm against the 1.4 kohm of the series cap
* an nfet alone, because the pad and mid both sit at 0 V
xpass tone en mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mid floats while the switch is open, so rfin sees the series cap in series with mid's few fF
* a long nfet from mid to vss with its gate on vdd acts as a distributed rc line and adds about 30 uS at rfin,
* so mid is held at vss by a weak-inversion copy of a diode instead
* 8 um long for 0.8 to 2.4 uA over the corners
xsource holdref vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ten fingers of the hold's own size, so the hold carries a tenth of the reference at every corner
xref holdref holdref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48
* takes mid from 0.6 V to vss in under 1 us and adds 2 to 5 uS at rfin
* 0.5 um long, because drain-induced barrier lowering at 0.15 um spread the ratio fourfold over the corners
xhold mid holdref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* series cap, 76 fF at tt and 3.7 fF more between the drawn plates, for 20 dB of attenuation at tt,
* so the cap corners stay inside 17 to 23 dB
* bottom plate (c1) on mid, where its substrate parasitic reaches rfin only through the series cap
xcs core mid sky130_fd_pr__cap_mim_m3_1 W=6 L=6

.ends
