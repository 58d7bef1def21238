atten.inc known answer: resistive network, rf path a third of the tone path

* the rf port's transfer is three times the tone port's, so atten_db is 20 log10(3)
vrf erf 0 dc 0 ac 1
rrf erf rfout 100
vtone etone 0 dc 0 ac 1
rtone etone rfout 300
rload rfout 0 50

.control
set num_threads=1
.include ../../benches/lib/atten.inc
.endc

.end
