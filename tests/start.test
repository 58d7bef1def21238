source [file join [file dirname [info script]] common.tcl]

# start-up time after a supply ramp
test start-rise {100 ns time constant into a 2 % band of the forced current} -body {
    set result [run_case start_rise.spice]
    list [near [value_of $result t_start_us] 0.3912 0.004] [near [value_of $result start_mean] 0.5 1e-6]
} -result {1 1}

test start-fall {the same from above} -body {
    near [value_of [run_case start_fall.spice] t_start_us] 0.3912 0.004
} -result 1

test start-window {operating current from the last microsecond only} -body {
    near [value_of [run_case start_window.spice] start_mean_copy] 0.5 1e-6
} -result 1

test start-never {a bias that never starts gives the whole run} -body {
    near [value_of [run_case start_never.spice] t_start_us] 3.0 0.002
} -result 1

test start-no-forced {no operating current from a forced start fails} -body {
    set result [run_case start_no_forced.spice]
    list [expr {[dict get $result exit] != 0}] [dict exists [dict get $result values] t_start_us]
} -result {1 0}

test start-dead-forced {a forced start that draws nothing fails} -body {
    set result [run_case start_dead_forced.spice]
    list [expr {[dict get $result exit] != 0}] [dict exists [dict get $result values] t_start_us]
} -result {1 0}

test start-missing {no supply current vector fails} -body {
    set result [run_case start_missing.spice]
    list [expr {[dict get $result exit] != 0}] [dict exists [dict get $result values] start_mean]
} -result {1 0}

cleanupTests
