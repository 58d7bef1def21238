atten.inc failure: the tone generator has another name, so the rf run cannot turn it off

vrf erf 0 dc 0 ac 1
rrf erf rfout 100
vgen etone 0 dc 0 ac 1
rtone etone rfout 300
rload rfout 0 50

.control
set num_threads=1
.include ../../benches/lib/atten.inc
.endc

.end
