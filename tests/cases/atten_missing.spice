atten.inc failure: the tone generator's EMF node is missing

vrf erf 0 dc 0 ac 1
rrf erf rfout 100
vtone toneemf 0 dc 0 ac 1
rtone toneemf rfout 300
rload rfout 0 50

.control
set num_threads=1
.include ../../benches/lib/atten.inc
.endc

.end
