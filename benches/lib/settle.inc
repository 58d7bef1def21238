* time from settle_from until sig stays within settle_band of settle_final, up to settle_to
let settle_out = (abs(sig - settle_final) gt settle_band) * (time ge settle_from) * (time le settle_to)
let settle = vecmax(time*settle_out) - settle_from
if settle lt 0
  let settle = 0
end
