atten.inc known answer: 50 ohm generators, a resistive rf path and a capacitive tone path

* rf path 50 + 50 ohm, tone path 50 ohm and a cap of 1000 ohm reactance at 1.5 GHz (1/(2 pi 1.5 GHz 1 kohm)),
* so atten_db is 20 log10(sqrt(50^2 + 1000^2) / 100) = 20.0108 dB, and 14.0 dB at twice the frequency
vrf erf 0 dc 0 ac 1
rrf erf port 50
rpath port rfout 50
vtone etone 0 dc 0 ac 1
rtone etone tone 50
cpath tone rfout 106.1033f
rload rfout 0 20
cload rfout 0 1p

.control
set num_threads=1
.include ../../benches/lib/atten.inc
.endc

.end
