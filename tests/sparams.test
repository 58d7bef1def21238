source [file join [file dirname [info script]] common.tcl]

proc sp_figures {name} {
    set result [run_case $name]
    set figures {}
    foreach key {s21_db s11_db k_min delta_max} {
        lappend figures [value_of $result $key]
    }
    return $figures
}

proc all_near {values expected tolerances} {
    set flags {}
    foreach value $values want $expected tolerance $tolerances {
        lappend flags [near $value $want $tolerance]
    }
    return $flags
}

# tee 25, 50, 25 ohm at 1.5 GHz: s21 8/21, s11 1/21, at 1 kHz tee 25, 100, 25: k 2.125, delta 7/33
test sparams-worst-first {least k and greatest delta at the start of the sweep} -body {
    all_near [sp_figures sparams_worst_first.spice] {-8.3826 -26.444 2.125 0.212121} {0.002 0.02 0.002 0.0005}
} -result {1 1 1 1}

# tee 25, 100, 25 ohm at 1.5 GHz: s21 16/33, s11 5/33, and the same tee at 100 GHz
test sparams-worst-last {least k and greatest delta at the end of the sweep} -body {
    all_near [sp_figures sparams_worst_last.spice] {-6.2879 -16.3909 2.125 0.212121} {0.002 0.005 0.002 0.0005}
} -result {1 1 1 1}

# y = [[1, 0.2], [2, 0.5]] in 1/50 ohm: s11 2/13, s12 -2/13, s21 -20/13, s22 7/13, delta -2/13, k 1.5
test sparams-active {unequal ports and directions} -body {
    all_near [sp_figures sparams_active.spice] {3.7417 -16.2583 1.5 0.153846} {0.002 0.002 0.002 0.0005}
} -result {1 1 1 1}

test sparams-missing {a missing s-parameter vector fails the run} -body {
    set result [run_case sparams_missing.spice]
    list [expr {[dict get $result exit] != 0}] [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists [dict get $result values] k_min]
} -result {1 1 0}

cleanupTests
