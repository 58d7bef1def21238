* settled detector step and its settling on ATB, from the injection edge det_inj

let det_from = det_inj - 30e-9
let det_to = det_inj - 2e-9
meas tran det_base avg v(atb) from=$&det_from to=$&det_to
let det_from = det_inj + 70e-9
let det_to = det_inj + 88e-9
meas tran det_final avg v(atb) from=$&det_from to=$&det_to
let det_step = abs(det_final - det_base)

let sig = v(atb)
let settle_final = det_final
let settle_band = 0.05*det_step
let settle_from = det_inj
let settle_to = det_inj + 88e-9
.include settle.inc
let det_settle = settle
