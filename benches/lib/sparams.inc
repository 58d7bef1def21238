* spot_plot names an sp run at 1.5 GHz and sweep_plot the sp sweep
setplot $spot_plot
let found = 0
let found = length(s_1_1) * length(s_2_1)
if found = 0
  echo "Error: sparams.inc: spot plot lacks s_1_1 or s_2_1"
  quit 1
end
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
print s21_db s11_db

* rollet k and delta over the sweep
setplot $sweep_plot
let found = 0
let found = length(s_1_1) * length(s_1_2) * length(s_2_1) * length(s_2_2)
if found = 0
  echo "Error: sparams.inc: sweep plot lacks an s-parameter"
  quit 1
end
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
print k_min delta_max
