* application load: 50 ohm source, the mixer's 200 fF on RFOUT and no output port

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf rfport rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 {vdd}

* 50 ohm generator, peak EMF from varf, ac source in series for the small-signal runs
varf arf 0 0
brf rfemf 0 v = v(arf)*sin(2*pi*1.5e9*time)
vsource rfac rfemf dc 0 ac 0
rsource rfac rfport 50

* test current into rfout for the output impedance
iout 0 rfout dc 0 ac 0

* test pins idle: tone terminated, clock and test enable low
rtone tone 0 50
rclk clk 0 50
rten test_en 0 50
vvref vrefgen 0 0.175
rvref vrefgen vref 50

.control
set num_threads=1
let f0 = 1.5e9

* gain from the incident wave, half the EMF, to rfout
alter vsource acmag = 1
ac lin 1 1.5g 1.5g
let gain = v(rfout)/0.5
let gain_re = real(gain)
let gain_im = imag(gain)
echo "small gain $&gain_re $&gain_im"

* output impedance at rfout with the source terminated
alter vsource acmag = 0
alter iout acmag = 1
ac lin 1 1.5g 1.5g
let zout_re = real(v(rfout))
let zout_im = imag(v(rfout))
echo "small zout $&zout_re $&zout_im"
alter iout acmag = 0

* input-referred noise
noise v(rfout) vsource lin 1 1.5g 1.5g
.include lib/nf.inc
echo "small nf $&nf_db"

* power sweep, available power in dBm
foreach level __LEVELS__
  let emf = 2*sqrt(100*1e-3*10^($level/10))
  alter varf dc = $&emf
  tran 10p __TSTOP__ 0 10p
  let sig = v(rfout)
  let amp_from = __FROM__
  let amp_to = amp_from + __PERIODS__/f0
  .include lib/amp.inc
  let incident = v(arf)[0]/2
  echo "sweep $level $&incident $&amp"
  destroy
end
.endc

.end
