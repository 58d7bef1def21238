atten.inc known answer: the resistive network with the two ports exchanged

* the tone port now has three times the rf port's transfer, so atten_db is -20 log10(3)
vrf erf 0 dc 0 ac 1
rrf erf rfout 300
vtone etone 0 dc 0 ac 1
rtone etone rfout 100
rload rfout 0 50

.control
set num_threads=1
.include ../../benches/lib/atten.inc
.endc

.end
