* pair, extracted by Magic
.subckt pair a g s b
X0 a g s__t1 b sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=4 l=0.15
X1 a g s__t2 b sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=4 l=0.15
Rw0 s s__t1 1
