* rf port alone
alter @vtone[acmag] = 0
alter @vrf[acmag] = 1
ac lin 1 1.5g 1.5g
let h_rf = v(rfout) / v(erf)
let rf_alone = mag(v(etone)) lt 1e-9 * mag(v(erf))
set rf_plot = $curplot

* tone port alone
alter @vrf[acmag] = 0
alter @vtone[acmag] = 1
ac lin 1 1.5g 1.5g
let h_tone = v(rfout) / v(etone)
let tone_alone = mag(v(erf)) lt 1e-9 * mag(v(etone))

* a failed alter leaves both generators on, which would pass for a valid ratio
let atten_db = db({$rf_plot}.h_rf) - db(h_tone)
let rf_alone = {$rf_plot}.rf_alone
if rf_alone and tone_alone
  print atten_db
else
  echo "error: the rf and tone generators were not driven one at a time"
end
