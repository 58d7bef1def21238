.subckt star a s b
xr1 a s sky130_fd_pr__res_generic_po w=1 l=1
xr2 s b sky130_fd_pr__res_generic_po w=1 l=1
.ends
