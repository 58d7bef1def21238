SUNTAP self-test with the cascode bias removed after calibration and a check of the calibrated level

* the default sparse solver: klu, 10 % faster here, stopped the ff_cold 0.5 nH self-test with a time step too
* small at 185 ns (doc/failures.rst)

.include ../ip/suntap.spice
.include board.spice

* generator levels: a 50 ohm generator of available power P has a peak EMF of 2 sqrt(2 50 P)
.param tone_fixed_dbm=-10
.param rf_dbm=-30
.param a_fixed={2*sqrt(100*1e-3*10**(tone_fixed_dbm/10))}
.param a_rf={2*sqrt(100*1e-3*10**(rf_dbm/10))}
.csparam fixed_emf={a_fixed}

* sequence timing: RF-port reference window, tone start, test enable
.param t_rfoff=30n
.param t_tone=30n
.param t_en=40n
.param t_off=420n
.param t_en2=460n
.param vref_level=0.175

* forced start of the hold node, off unless a run asks for it
.param hold_force=0
.param hold_start=0

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf rfport rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
* ideal probe of the voltage across the ATB load, which returns to the chip's VSS (lib/detector.inc)
eatbload atb_load 0 atb vss 1
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 {vdd}

* RF port generator, on only for the reference window
varf arf 0 {a_rf}
brf rfemf 0 v = v(arf)*sin(2*pi*{f0}*time)*u({t_rfoff} - time)
rrf rfemf rfport 50

* test-tone generator into the unterminated pad
vatone atone 0 pwl(0 {a_fixed} 440n {a_fixed} 440.1n {a_fixed})
btone toneemf 0 v = v(atone)*sin(2*pi*{f0}*(time - {t_tone}))*u(time - {t_tone})
rtone toneemf tone 50

* tester drivers: 100 MHz clock with 200 ps edges, test enable, reference
vclk clkgen 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
rclk clkgen clk 50
vten tengen 0 pwl(0 0 {t_en} 0 {t_en + 200p} {vdd} {t_off} {vdd} {t_off + 200p} 0 {t_en2} 0 {t_en2 + 200p} {vdd})
rten tengen test_en 50
vvref vrefgen 0 {vref_level}
rvref vrefgen vref 50

* cascode gate held at VSS through 10 ohm after calibration
rnocas xdut.vcas vss 1e12

* hold-node start for the power-up review case
vholdctl holdctl 0 pwl(0 {hold_force} 5n {hold_force} 5.1n 0)
vholdsrc holdsrc 0 {hold_start}
shold xdut.hold holdsrc holdctl 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.control
set num_threads=1
save v(supply) v(rfout) v(atb) v(atb_load) v(pass) v(fail) v(test_en) v(xdut.inj_en)
let f0 = 1.5e9

* calibration on the healthy core at the tester's fixed level
tran 20p 420n 0 20p
let vhalf = v(supply)[0]/2
let first_cond = v(test_en) gt vhalf
let first_from = 0
.include lib/first.inc
let t_enable = first
let first_cond = v(xdut.inj_en) gt vhalf
let first_from = t_enable
.include lib/first.inc
let t_inject = first

let sig = v(rfout)
let amp_from = 8e-9
let amp_to = amp_from + 30/f0
.include lib/amp.inc
let tone_ref = amp
let amp_from = t_inject + 40e-9
let amp_to = amp_from + 60/f0
.include lib/amp.inc
let tone_amp = amp
let tone_gen = fixed_emf
.include lib/tone.inc

* a dead core asks for an unbounded tone and stalls the run, so the level stays within 10 dB of the fixed one
let cal_high = fixed_emf*sqrt(10)
let cal_low = fixed_emf/sqrt(10)
if tone_cal gt cal_high
  let tone_cal = cal_high
end
if tone_cal lt cal_low
  let tone_cal = cal_low
end

* the first plot's vectors are out of reach after the next run, so keep the results as variables
set fixed_dbm = $&tone_dbm
set fixed_cal = $&tone_cal

* the calibrated level on the healthy core, read at RFOUT as in selftest. With M2 off RFOUT carries nothing, and
* RFIN is no stand-in for it, because the injector loads RFIN more when on than when off.
alter @vatone[pwl] = [ 0 $fixed_cal 440e-9 $fixed_cal 440.1e-9 $fixed_cal ]
tran 20p 350n 0 20p
let vhalf = v(supply)[0]/2
let first_cond = v(test_en) gt vhalf
let first_from = 0
.include lib/first.inc
let t_enable = first
let first_cond = v(xdut.inj_en) gt vhalf
let first_from = t_enable
.include lib/first.inc
let t_inject = first

let sig = v(rfout)
let amp_from = 8e-9
let amp_to = amp_from + 30/f0
.include lib/amp.inc
let tone_ref = amp
let amp_from = t_inject + 40e-9
let amp_to = amp_from + 60/f0
.include lib/amp.inc
let tone_amp = amp
let tone_gen = $fixed_cal
.include lib/tone.inc
set core_dbm = $&tone_dbm

* cascode bias removed, first sequence at the calibrated level, second at the fixed level
alter rnocas 10
alter @vatone[pwl] = [ 0 $fixed_cal 440e-9 $fixed_cal 440.1e-9 $&fixed_emf ]
tran 20p 860n 0 20p
let vhalf = v(supply)[0]/2
let first_cond = v(test_en) gt vhalf
let first_from = 0
.include lib/first.inc
let t_enable = first
let first_cond = v(xdut.inj_en) gt vhalf
let first_from = t_enable
.include lib/first.inc
let t_inject = first

let tone_core_dbm = $core_dbm

let det_inj = t_inject
.include lib/detector.inc
let det_step_mv = 1000*det_step

let vpass = v(pass)
let vfail = v(fail)
let flag_half = vhalf
let flag_from = t_enable
let flag_after = t_inject + 80e-9
let first_cond = v(test_en) lt vhalf
let first_from = t_inject
.include lib/first.inc
let flag_until = first - 1e-9
.include lib/flags.inc
let fail_first = fail_ok
let fail_time = flag_time

let first_cond = v(test_en) lt vhalf
let first_from = fail_time
.include lib/first.inc
let first_cond = v(test_en) gt vhalf
let first_from = first
.include lib/first.inc
let t_enable = first
let first_cond = v(xdut.inj_en) gt vhalf
let first_from = t_enable
.include lib/first.inc
let flag_from = t_enable
let flag_after = first + 80e-9
let flag_until = time[length(time) - 1]
.include lib/flags.inc
let fail_fixed_ok = fail_ok
let fail_ok = fail_first

let fixed_dbm = $fixed_dbm
* the fixed-level flags stand whatever the calibration gave
print fixed_dbm tone_core_dbm fail_fixed_ok
if abs(tone_core_dbm + 30) le 0.5
  print det_step_mv fail_ok
else
  echo "the calibrated tone is more than 0.5 dB from -30 dBm at the core, so no row figure is printed"
end
.endc

.end
