* shared, extracted by Magic
.subckt shared a c g s b
X0 a g s b__t1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=4 l=0.15
X1 a g s b__t2 sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=4 l=0.15
X2 c g s b__t2 sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=4 l=0.15
X3 c g s b__t3 sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=4 l=0.15
Rw0 b b__t1 2
Rw1 b b__t2 2
Rw2 b b__t3 2
.ends shared
