* venable sets the injector's enable, vtone drives the tone pad through 50 ohm, vcore holds core
let enable_level = 0
let enable_level = @venable[dc]
if enable_level <= 0
  echo "Error: inj_z.inc: no enable source venable at a high level"
  quit 1
end

* on: tone driven, core at ac ground, series impedance from the core current
alter @vcore[acmag] = 0
alter @vtone[acmag] = 1
ac lin 1 1.5g 1.5g
let found = 0
let found = length(v(tone)) * length(v(core)) * length(v(etone)) * length(i(vcore))
if found = 0
  echo "Error: inj_z.inc: the on run lacks v(tone), v(core), v(etone) or i(vcore)"
  quit 1
end
if mag(v(etone)) < 0.5 or mag(v(core)) > 1e-9
  echo "Error: inj_z.inc: the on run does not drive the tone port alone"
  quit 1
end
let inj_z_kohm = mag((v(tone) - v(core)) / i(vcore)) / 1000
print inj_z_kohm

* off: enable low, tone source quiet, core driven, capacitance from the imaginary admittance
alter @venable[dc] = 0
alter @vtone[acmag] = 0
alter @vcore[acmag] = 1
ac lin 1 1.5g 1.5g
let found = 0
let found = length(v(core)) * length(v(etone)) * length(i(vcore))
if found = 0
  echo "Error: inj_z.inc: the off run lacks v(core), v(etone) or i(vcore)"
  quit 1
end
if @venable[dc] <> 0 or mag(v(etone)) > 1e-9 or mag(v(core)) < 0.5
  echo "Error: inj_z.inc: the off run does not drive the core port alone with the enable low"
  quit 1
end
let inj_off_ff = 1e15 * imag(-i(vcore) / v(core)) / (2 * pi * real(frequency))
print inj_off_ff
