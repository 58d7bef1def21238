* pair, extracted by Magic
.subckt pair a g s b
X0 a g s__t1 b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.7 ps=5 w=4 l=0.15
X1 s__t2 g a b sky130_fd_pr__nfet_01v8 ad=0.9 pd=6 as=0.4 ps=3 w=4 l=0.15
X2 a b sky130_fd_pr__res_generic_po w=1 l=1
Rw0 s s__t1 10
Rw1 s s__t2 10
Cw0 s__t1 b 2f
Cw1 s__t2 a 3f
.ends pair
