.subckt decap vdd vss

* 14 plates of 1.8 pF, still above 20 pF with low cap
* the model has no plate resistance, and strapped 30 um plates stay well under 0.1 ohm
xc1 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc2 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc3 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc4 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc5 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc6 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc7 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc8 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc9 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc10 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc11 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc12 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc13 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc14 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* 8 ohm in series, near the 7 ohm characteristic impedance of the decap with the 1.2 nH of vdd and vss wires
* undamped, that loop resonates near 0.9 GHz and takes k below 1 there
xrdamp damp vss sky130_fd_pr__res_generic_po w=12 l=2
.ends
