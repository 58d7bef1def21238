* flag timing and state: the first flag after flag_from, then exactly one flag high until flag_until

let first_cond = ((vpass gt flag_half) + (vfail gt flag_half)) gt 0
let first_from = flag_from
.include first.inc
let flag_time = first

let flag_late = (time ge (flag_time + 1e-9)) * (time le flag_until)
let pass_low = vecmin(vpass + (1 - flag_late)*1e3)
let pass_high = vecmax(vpass*flag_late)
let fail_low = vecmin(vfail + (1 - flag_late)*1e3)
let fail_high = vecmax(vfail*flag_late)
let pass_ok = (flag_time gt flag_after) * (pass_low gt flag_half) * (fail_high lt flag_half)
let fail_ok = (flag_time gt flag_after) * (fail_low gt flag_half) * (pass_high lt flag_half)
if flag_time lt 0
  let flag_time = time[length(time) - 1]
end
