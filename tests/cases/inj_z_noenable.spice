inj_z.inc failure: the enable comes from a source under another name, so the off run cannot be set

vcontrol en 0 1.8
vtone etone 0 dc 0 ac 1
rtone etone tone 50
vcore core 0 dc 0 ac 0
rseries tone a r={v(en) > 0.9 ? 1e-3 : 1e12}
rpath a b 1k
cpath b core 100f
rshunt b 0 r={v(en) > 0.9 ? 1e12 : 1e-3}

.control
set num_threads=1
.include ../../benches/lib/inj_z.inc
.endc

.end
