.subckt ind_ld a b

* resonates rfout at 1.5 GHz with the mixer, m2's drain, the detector tap and the load resistor
lld a mid 10.5n

* series loss for q 8 at 1.5 GHz
rld mid b 12.37

* the cell has no substrate port, so its 50 fF goes to node 0, which is vss and substrate in every bench
csuba a 0 25f
csubb b 0 25f
.ends
