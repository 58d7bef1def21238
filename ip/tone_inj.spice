.subckt tone_inj tone core en vdd vss

* enable complement
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pad switch, about 140 ohm against the 1.4 kohm of the series cap
* the pad sits at 0 V, where only the nfet conducts
xtgn tone en mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtgp tone enb mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt when off, about 60 ohm, so its loss at rfin adds well under 0.01 to the noise factor
xshunt mid enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* series cap, 76 fF at tt and 3.7 fF more between the drawn plates, for 20 dB of attenuation at tt,
* so the cap corners stay inside 17 to 23 dB
* bottom plate (c1) on mid, so its substrate parasitic stays off rfin
xcs core mid sky130_fd_pr__cap_mim_m3_1 W=6 L=6

.ends
