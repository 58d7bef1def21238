* settled detector step and its settling on ATB, from the injection edge det_inj
* atb_load is the voltage across the ATB load, which returns to the chip's VSS; the bench makes it with an
* ideal probe, so that the chip's ground bounce against the board is not read as detector ripple

let det_from = det_inj - 30e-9
let det_to = det_inj - 2e-9
meas tran det_base avg v(atb_load) from=$&det_from to=$&det_to
let det_from = det_inj + 70e-9
let det_to = det_inj + 88e-9
meas tran det_final avg v(atb_load) from=$&det_from to=$&det_to
let det_step = abs(det_final - det_base)

let sig = v(atb_load)
let settle_final = det_final
let settle_band = 0.05*det_step
let settle_from = det_inj
let settle_to = det_inj + 88e-9
.include settle.inc
let det_settle = settle

* ripple of ATB against the board's ground over the final window, for the datasheet
let det_win = (time ge det_from) * (time le det_to)
let atb_ripple_mv = 1000*(vecmax(v(atb)*det_win - 10*(1 - det_win)) - vecmin(v(atb)*det_win + 10*(1 - det_win)))
