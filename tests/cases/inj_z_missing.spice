inj_z.inc failure: core is held by a source under another name, so its current is missing

venable en 0 1.8
vtone etone 0 dc 0 ac 1
rtone etone tone 50
vhold core 0 dc 0 ac 0
rseries tone a r={v(en) > 0.9 ? 1e-3 : 1e12}
rpath a b 1k
cpath b core 100f
rshunt b 0 r={v(en) > 0.9 ? 1e12 : 1e-3}

.control
set num_threads=1
.include ../../benches/lib/inj_z.inc
.endc

.end
