.subckt decap vdd vss

* 14 plates of 1.8 pF, still above 20 pF with low cap
* the model has no plate resistance, and strapped 30 um plates stay well under 0.1 ohm
xc1 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc2 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc3 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc4 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc5 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc6 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc7 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc8 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc9 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc10 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc11 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc12 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc13 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc14 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
