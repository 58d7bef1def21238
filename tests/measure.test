source [file join [file dirname [info script]] common.tcl]

# amplitude at f0
test amp-known {0.1 V at f0 under a DC level and a second harmonic} -body {
    near [value_of [run_case meas_amp.spice] amp] 0.1 0.001
} -result 1

test amp-missing {a missing signal vector fails} -body {
    set result [run_case meas_amp_missing.spice]
    list [expr {[llength [dict get $result errors]] > 0}] [dict exists [dict get $result values] amp]
} -result {1 0}

# settling into a band
test settle-fall {10 ns time constant into a 5 % band} -body {
    near [value_of [run_case meas_settle_fall.spice] settle] 29.96e-9 0.2e-9
} -result 1

test settle-rise {the same on a rising edge} -body {
    near [value_of [run_case meas_settle_rise.spice] settle] 29.96e-9 0.2e-9
} -result 1

test settle-glitch {a later excursion out of the band counts} -body {
    near [value_of [run_case meas_settle_late.spice] settle] 55.2e-9 0.3e-9
} -result 1

test settle-unsettled {a signal outside the band at the end gives the whole window} -body {
    near [value_of [run_case meas_settle_unsettled.spice] settle] 90e-9 0.2e-9
} -result 1

# detector step on ATB across its load, with the chip's ground swinging against the board's
test detector-known {a 100 mV falling step settles in 14.98 ns; the ground swing is ripple, not step} -body {
    set result [run_case meas_detector.spice]
    list [near [value_of $result det_base] 0.8 0.0005] [near [value_of $result det_final] 0.7 0.0005] \
        [near [value_of $result det_step] 0.1 0.0005] [near [value_of $result det_settle] 14.98e-9 0.2e-9] \
        [near [value_of $result atb_ripple_mv] 8.0 0.1]
} -result {1 1 1 1 1}

test detector-missing {without the atb_load probe the measurement fails} -body {
    set result [run_case meas_detector_missing.spice]
    list [expr {[llength [dict get $result errors]] > 0}] [dict exists [dict get $result values] det_step]
} -result {1 0}

# first event after a time
test first-after {the first pulse after the start time, and none after the last} -body {
    set result [run_case meas_first.spice]
    list [near [value_of $result first_pulse] 60.05e-9 0.1e-9] [value_of $result no_pulse]
} -result {1 -1.00000e+00}

# tone level by RF-port equivalence
test tone-level {half the reference amplitude is 6.02 dB below -30 dBm} -body {
    set result [run_case meas_tone.spice]
    list [near [value_of $result tone_dbm] -36.0206 0.001] [near [value_of $result tone_cal] 0.6 1e-6]
} -result {1 1}

# flags
test flags-decode {pass, fail, both, early flag, none, a pass that drops inside and after the window} -body {
    set result [run_case meas_flags.spice]
    set found {}
    foreach key {pass_ok_1 fail_ok_1 pass_ok_2 fail_ok_2 pass_ok_3 fail_ok_3 pass_ok_4 fail_ok_4 pass_ok_5 fail_ok_5 pass_ok_6 pass_ok_7} {
        lappend found [expr {int([value_of $result $key])}]
    }
    set found
} -result {1 0 0 1 0 0 0 0 0 0 0 1}

test flags-time {the first flag, the early one, and the whole run when none rises} -body {
    set result [run_case meas_flags.spice]
    list [near [value_of $result flag_time_1] 340.1e-9 0.2e-9] \
        [near [value_of $result flag_time_4] 200.1e-9 0.2e-9] \
        [near [value_of $result flag_time_5] 400e-9 0.1e-9]
} -result {1 1 1}

cleanupTests
