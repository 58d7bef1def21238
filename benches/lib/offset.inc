* input difference at the first decision that differs from the first one: offset_clk, offset_out, offset_diff (V) and offset_half in, offset_mv out

* rising clock edges
let offset_up = offset_clk gt offset_half
let offset_top = length(offset_up) - 1
let offset_below = offset_top - 1
let offset_mark = offset_up[1,offset_top] * (1 - offset_up[0,offset_below])
let offset_time = time[1,offset_top]
let offset_value = offset_diff[1,offset_top]
let offset_level = offset_out[1,offset_top]
let offset_edges = mean(offset_mark) * length(offset_mark)

if offset_edges lt 2.5
  echo "offset: error: fewer than three clock edges, no offset_mv"
else
  let offset_t1 = vecmin(offset_time + (1 - offset_mark)*1e3)
  let offset_t2 = vecmin(offset_time + (1 - offset_mark*(offset_time gt offset_t1))*1e3)

  * first decision, read at the second edge
  let offset_first = mean(offset_level * (offset_time eq offset_t2)) * length(offset_time)
  let offset_state = offset_level gt offset_half
  let offset_flip = abs(offset_state - (offset_first gt offset_half)) * (offset_time gt offset_t2)
  let offset_change = vecmin(offset_time + (1 - offset_flip)*1e3)

  if offset_change ge 1e3
    echo "offset: error: the output never changed over the ramp, no offset_mv"
  else
    * the edge that made the change, and the one before it
    let offset_te = vecmax(offset_time * offset_mark * (offset_time lt offset_change))
    let offset_tp = vecmax(offset_time * offset_mark * (offset_time lt offset_te))
    let offset_at = mean(offset_value * (offset_time eq offset_te)) * length(offset_time)
    let offset_before = mean(offset_value * (offset_time eq offset_tp)) * length(offset_time)
    let offset_mv = 500*(offset_at + offset_before)
    print offset_mv
  end
end
