.subckt shared a c g s b
xm1 a g s b sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1 as=1 pd=1 ps=1
xm2 c g s b sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1 as=1 pd=1 ps=1
.ends
