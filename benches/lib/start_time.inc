* start-up time in us: from start_from until sig stays within 2 % of start_operating, or the whole run
let start_current = 0
let start_current = $start_operating
let start_points = 0
let start_points = length(sig)
if start_points = 0
  echo "Error: start_time.inc: no supply current sig in the current plot"
  quit 1
end
if start_current <= 0
  echo "Error: start_time.inc: no operating current from a forced start"
  quit 1
end
let settle_final = start_current
let settle_band = 0.02*start_current
let settle_from = start_from
let settle_to = time[length(time) - 1]
.include settle.inc
let t_start_us = 1e6*settle
