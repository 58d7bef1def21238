* first time at or after first_from at which first_cond is true, or -1
let first_hit = first_cond * (time ge first_from)
let first = vecmin(time + (1 - first_hit)*1e3)
if first ge 1e3
  let first = -1
end
