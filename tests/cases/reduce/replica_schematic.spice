.subckt replica a g s b
xrep1 a g s b sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1 as=1 pd=1 ps=1
xrep2 a g s b sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1 as=1 pd=1 ps=1
xdum b b b b sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1 as=1 pd=1 ps=1
.ends
