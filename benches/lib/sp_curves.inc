* spot_plot names an sp run at 1.5 GHz and sweep_plot the sp sweep
set wr_singlescale
set wr_vecnames
setplot $spot_plot
let found = 0
let found = length(s_1_1) * length(s_2_1) * length(s_2_2)
if found = 0
  echo "Error: sp_curves.inc: spot plot lacks s_1_1, s_2_1 or s_2_2"
  quit 1
end
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
let s22_db = db(s_2_2)
print s21_db

* sweep into sparams.dat in the run folder, with the spot point appended
setplot $sweep_plot
let found = 0
let found = length(s_1_1) * length(s_2_1) * length(s_2_2)
if found = 0
  echo "Error: sp_curves.inc: sweep plot lacks s_1_1, s_2_1 or s_2_2"
  quit 1
end
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
let s22_db = db(s_2_2)
wrdata sparams.dat s11_db s21_db s22_db
setplot $spot_plot
set appendwrite
wrdata sparams.dat s11_db s21_db s22_db
unset appendwrite
