* unequal terminations and unequal forward and reverse transconductances, written as curves
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
r1 p1 0 50
r2 p2 0 100
g21 p2 0 p1 0 40m
g12 p1 0 p2 0 4m
.control
sp lin 1 1.5g 1.5g
set spot_plot = $curplot
sp dec 10 10meg 10g
set sweep_plot = $curplot
.include ../../benches/lib/sp_curves.inc
.endc
.end
