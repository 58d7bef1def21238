.subckt bline detbuf hold vref sample vdd vss

* sample complement, then a delayed pair for the plate
xinv1p sampb sample vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n sampb sample vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the plate must move only after the hold switch has opened, or part of the step leaks back to detbuf
xinv2p sampd sampb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n sampd sampb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv3p sampdb sampd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n sampdb sampd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold switch. At ss, -40 C and 1.62 V the pfet is off near 0.7 V, so the nfet alone must settle hold there.
* The wider pfet cancels part of the nfet's charge injection.
xtgn detbuf sample hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp detbuf sampb hold vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold cap
xch hold vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* threshold cap, one ninth of the rest of the hold node (hold cap, the comparator input of about 60 fF, switch, wire)
xcs hold plate sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85

* plate to vref while sampling, then to vss
xpref vref sampd plate vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgnd plate sampdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* route to the comparator
cwhold hold vss 5f
.ends
