* operating current: mean of sig over the last microsecond of a forced start, kept in start_operating
* a vector does not outlive its plot, so the next run gets the value as a variable
let start_points = 0
let start_points = length(sig)
if start_points = 0
  echo "Error: start_op.inc: no supply current sig in the current plot"
  quit 1
end
let start_end = time[length(time) - 1]
let start_window = start_end - 1e-6
let start_mean = 0
meas tran start_mean avg sig from=$&start_window to=$&start_end
if start_mean <= 0
  echo "Error: start_op.inc: the forced start draws no supply current"
  quit 1
end
set start_operating = $&start_mean
