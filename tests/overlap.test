source [file join [file dirname [info script]] common.tcl]

# total and longest overlap of one case, each rounded to 0.01 ns
proc overlap_of {name} {
    set result [run_case overlap_$name.spice]
    set found {}
    foreach key {nor_overlap_ns nor_overlap_max_ns} {
        lappend found [format %.2f [value_of $result $key]]
    }
    return $found
}

# whether a case reported an error and whether it printed either figure
proc overlap_refused {name} {
    set result [run_case overlap_$name.spice]
    set values [dict get $result values]
    set printed [expr {[dict exists $values nor_overlap_ns] || [dict exists $values nor_overlap_max_ns]}]
    list [expr {[llength [dict get $result errors]] > 0}] $printed
}

test overlap-1.1 {a from 9.8 to 15.2 ns and b from 12.2 to 20.2 ns overlap for 3 ns} -body {
    overlap_of known
} -result {3.00 3.00}

test overlap-1.2 {a stretch at each end of the record} -body {
    overlap_of ends
} -result {5.00 3.00}

test overlap-1.3 {pulses that take turns give exactly zero} -body {
    overlap_of none
} -result {0.00 0.00}

test overlap-2.1 {the longest stretch after a shorter one} -body {
    overlap_of short_first
} -result {4.00 3.00}

test overlap-2.2 {the longest stretch before a shorter one} -body {
    overlap_of long_first
} -result {4.00 3.00}

test overlap-3.1 {a missing input vector gives no figure} -body {
    overlap_refused missing
} -result {1 0}

test overlap-3.2 {inputs that never rise give no figure} -body {
    overlap_refused flat
} -result {1 0}

test overlap-3.3 {an input stuck high gives no figure} -body {
    overlap_refused stuck
} -result {1 0}

test overlap-3.4 {a single value in place of a waveform gives no figure} -body {
    overlap_refused scalar
} -result {1 0}

cleanupTests
