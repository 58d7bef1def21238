* a models file cut short before the nfet_01v8 subcircuit
.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l=1 w=1
