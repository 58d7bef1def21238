* the noise plot is current and the source resistor is named rsource
let found = 0
let found = length(inoise_spectrum)
if found = 0
  echo "Error: nf.inc: no inoise_spectrum in the current plot"
  quit 1
end
let source_ohm = 0
let source_ohm = @rsource[resistance]
if source_ohm <= 0
  echo "Error: nf.inc: no source resistor rsource"
  quit 1
end

* the source resistor sits at the corner temperature, the noise figure wants it at 290 K
let boltzmann = 1.380649e-23
let source_kelvin = @rsource[temp] + 273.15
let added = inoise_spectrum^2 - 4*boltzmann*source_kelvin*source_ohm
let nf_db = 10*log10(1 + added/(4*boltzmann*290*source_ohm))
print nf_db
