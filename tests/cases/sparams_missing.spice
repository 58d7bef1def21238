* one-port sweep, so s_2_1 is missing: must fail
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
r1 p1 0 25
.control
sp lin 1 1.5g 1.5g
set spot_plot = $curplot
sp dec 10 10meg 10g
set sweep_plot = $curplot
.include ../../benches/lib/sparams.inc
.endc
.end
