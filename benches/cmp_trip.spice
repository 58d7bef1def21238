SUNTAP comparator held at its trip point, time that both SR-latch inputs are high

.include ../ip/sarm.spice

.param cm={vdd - 0.96}

* input difference hold - detbuf, and a step about it that alternates every decision
.param difference=0
.param overdrive=0

* clocked as the sequencer clocks the pre-check and post-check, 10 ns high and 100 ns apart.
* the run lengths in the control section count decisions at this period.
.param period=100n
.param high=10n
.param start=5n

vsupply vdd 0 {vdd}

* hold node as bline builds it
vhold holdsrc 0 {cm}
rhold holdsrc hold 1g
xchold hold 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
xcthr hold 0 sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85
cwhold hold 0 5f

* detbuf as a follower output, stepped just after each clock falls
vdet detsrc 0 pulse({cm - difference + overdrive} {cm - difference - overdrive} {start + high + 1n} 1n 1n {period - 1n} {2*period})
rdet detsrc detbuf 1.5k
cwdetbuf detbuf 0 10f

* clock from the sequencer's output buffer
vclk clksrc 0 pulse(0 {vdd} {start} 100p 100p {high} {period})
rclk clksrc clka 50
xbclk clka 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xcmp hold detbuf cmp_clk comp vdd 0 sarm

* sequencer input buffer as the load
xbcomp comp 0 0 vdd vdd comp_seq sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vdd cmp_clk comp xcmp.set xcmp.rst

* search state, made before the first run so that it outlives every run's plot
let search_low = -16e-3
let search_high = 16e-3
let search_value = 0
let search_comp = 0
let search_low_comp = 0
let search_high_comp = 0
let search_step = 0

* both ends of the range, then nine halvings to a 62.5 uV bracket
* each run reads comp when the clock of its second decision falls, as the sequencer does
while search_step lt 11
  if search_step eq 0
    let search_value = search_low
  end
  if search_step eq 1
    let search_value = search_high
  end
  if search_step gt 1
    let search_value = (search_low + search_high)/2
  end
  alterparam difference = $&search_value
  reset
  tran 0.1n 115n
  let search_comp = v(comp)[length(time) - 1] gt v(vdd)[0]/2
  if search_step eq 0
    let search_low_comp = search_comp
  end
  if search_step eq 1
    let search_high_comp = search_comp
  end
  if search_step gt 1
    if search_comp eq search_high_comp
      let search_high = search_value
    else
      let search_low = search_value
    end
  end
  let search_step = search_step + 1
end

if search_low_comp eq search_high_comp
  echo "Error: cmp_trip: comp reads the same at -16 mV and +16 mV, no trip point"
else
  let trip = (search_low + search_high)/2
  let offset_mv = trip*1e3
  print offset_mv

  * four decisions at the trip point
  alterparam difference = $&trip
  reset
  tran 0.1n 315n
  let overlap_a = v(xcmp.set)
  let overlap_b = v(xcmp.rst)
  let overlap_half = v(vdd)[0]/2
  .include lib/overlap.inc

  * decision time at 3 mV overdrive, comp rising at the second decision and falling at the third
  alterparam overdrive = 3e-3
  reset
  tran 0.1n 215n
  let half = v(vdd)[0]/2
  meas tran decide_rise trig v(cmp_clk) val=$&half rise=1 td=100n targ v(comp) val=$&half rise=1 td=100n
  meas tran decide_fall trig v(cmp_clk) val=$&half rise=1 td=200n targ v(comp) val=$&half fall=1 td=200n
  let decide_rise_ns = decide_rise*1e9
  let decide_fall_ns = decide_fall*1e9
  print decide_rise_ns
  print decide_fall_ns
end
.endc

.end
