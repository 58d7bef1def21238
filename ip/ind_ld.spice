.subckt ind_ld a b vss

* resonates rfout at 1.5 GHz with the mixer, m2's drain, the detector tap and the load resistor
lld a mid 10.5n

* series loss for q 8 at 1.5 GHz
rld mid b 12.37

* 50 fF to the substrate, split between the ends
csuba a vss 25f
csubb b vss 25f
.ends
