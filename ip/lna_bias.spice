.subckt lna_bias vbg vcas vbd vdd vss

* beta multiplier, unit nfet at the current density of one m1 finger
* both nfets sit under cascodes, so their drains stay at one voltage whatever the supply
xmn1 n1d nbias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 n2d nbias nref vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmc1 nbias vcn n1d vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmc2 pbias vcn n2d vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 1.06 kohm sets 78 uA a unit, so 9.4 mA in m1 at typical
xrref nref vss vss sky130_fd_pr__res_high_po w=1.41 l=3.4

* lvt pfets: a regular pfet needs 1.25 V of gate drive at ss_cold, which leaves no room for the cascodes
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* cascode gate, one cascode vgs above 4.7 kohm, which puts both drains near 0.35 V at typical
xmp6 vcn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmc3 vcn vcn nc3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrc3 nc3 vss vss sky130_fd_pr__res_high_po w=0.69 l=10

* 1 pF on each bias line to its own rail, so a supply ramp leaves both mirrors off until the start-up acts
xcpbias vdd pbias sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* start-up: xstart1 pulls pbias low while nbias is at zero, xstart3 turns it off once current flows
* xstart2 is 8 um long so its pull-up stays under a microamp
xstart2 st vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart3 st nbias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart1 pbias st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current for the replica stack in lna_core, 4 units into 16 um of m1 replica, so m1's current density
xmp3 vbg pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xcvbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cascode bias, one m2 finger at m2 density on 13 kohm, which sets m1's drain-source voltage near 0.5 V
xmp4 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcas vcas vcas ncas vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcas ncas vss vss sky130_fd_pr__res_high_po w=0.69 l=27

* detector bias, diode replica of the square-law device, 10 uA at typical
xmp5 vbd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xdetrep vbd vbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
