.subckt lna_core rfin lsrc rfout vbg vcas vdd vss

* gate bias, 20 kohm keeps its noise small and its product with the 22 pF board dc block under 0.8 us
xrbias vbg rfin vss sky130_fd_pr__res_high_po w=0.69 l=41

* input device, w_opt at q_l 5.3, where the width sweep finds the least noise figure
* its gate resistance, which the kit model leaves out, comes with the extraction of the drawn fingers
xm1 casn rfin lsrc vss sky130_fd_pr__nfet_01v8 L=0.15 W=480 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38

* cascode twice m1, so the miller term on cgd1 stays small
* 8 um fingers halve the devices that an extraction hands to every bench, at 1.8 ohm of gate resistance
xm2 rfout vcas casn vss sky130_fd_pr__nfet_01v8 L=0.15 W=960 nf=120 ad=139.2 as=141.52 pd=994.8 ps=1011.38

* replica stack for lna_bias, m1 and m2 at 1/30 width, two fingers at each end of their arrays
* the m2 replica holds the m1 replica at m1's drain voltage
xrep2 vbg vcas nrep vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=4 ad=9.28 as=4.64 pd=66.32 ps=33.16
xrep1 nrep vbg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32

* dummies between each replica and its array, gates on vss; the outer m1 dummies are shorted and left out
xdm1 lsrc vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdm2 casn vss vbg vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xdm3 vbg vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* cascode gate decoupling, 3.2 pF in four 20 um plates, since the kit's generator stops at 30 um
* returned to vdd, not vss: with vss on its down-bonds this gives 0.8 to 1.1 dB more s11 margin at 0.5 nH
xcvcas1 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvcas2 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvcas3 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvcas4 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* 136 ohm load, which with ld and the tank sets the output impedance near 75 ohm
xrload vdd rfout sky130_fd_pr__res_generic_po w=10 l=28
.ends
