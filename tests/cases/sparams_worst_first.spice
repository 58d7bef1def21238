* tee attenuator whose shunt arm gains 100 ohm in parallel above a few hz: least k and greatest delta at the first point
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
r1 p1 mid 25
r2 mid p2 25
r3 mid 0 100
r4 mid arm 100
c4 arm 0 159p
.control
sp lin 1 1.5g 1.5g
set spot_plot = $curplot
sp dec 10 1k 100g
set sweep_plot = $curplot
.include ../../benches/lib/sparams.inc
.endc
.end
