* replica, extracted by Magic
.subckt replica a g s b
X0 a g s__t1 b sky130_fd_pr__nfet_01v8 ad=0.6 pd=3 as=0.6 ps=3 w=4 l=0.15
X1 a g s__t2 b sky130_fd_pr__nfet_01v8 ad=0.6 pd=3 as=0.6 ps=3 w=4 l=0.15
X2 a g s__t3 b sky130_fd_pr__nfet_01v8 ad=0.6 pd=3 as=0.6 ps=3 w=4 l=0.15
X3 b b b b sky130_fd_pr__nfet_01v8 ad=0.6 pd=3 as=0.6 ps=3 w=4 l=0.15
X4 s__t1 s__t3 s__t1 b sky130_fd_pr__nfet_01v8 ad=0.6 pd=3 as=0.6 ps=3 w=4 l=0.15
Rw0 s s__t1 3
Rw1 s s__t2 3
Rw2 s s__t3 3
.ends replica
