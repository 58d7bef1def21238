inj_z.inc known answer: a switched series RC in place of the injector, and a fixed load on core

* on: 1 kohm and 100 fF in series, so |Z| = sqrt(1000^2 + 1061.033^2) = 1457.95 ohm at 1.5 GHz
* off: the 100 fF shunted to ground at its far end, plus 20 fF on core, gives 120 fF
venable en 0 1.8
vtone etone 0 dc 0 ac 1
rtone etone tone 50
vcore core 0 dc 0 ac 0
rseries tone a r={v(en) > 0.9 ? 1e-3 : 1e12}
rpath a b 1k
cpath b core 100f
rshunt b 0 r={v(en) > 0.9 ? 1e12 : 1e-3}
cload core 0 20f

.control
set num_threads=1
.include ../../benches/lib/inj_z.inc
.endc

.end
