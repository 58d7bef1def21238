source [file join [file dirname [info script]] common.tcl]

proc failed_without {result keys} {
    set printed 0
    foreach key $keys {
        if {[dict exists [dict get $result values] $key]} { incr printed }
    }
    list [expr {[llength [dict get $result errors]] > 0 && [dict get $result exit] != 0}] $printed
}

# known answers
test inj-z-on {series 1 kohm and 100 fF read from the core current} -body {
    near [value_of [run_case inj_z_known.spice] inj_z_kohm] 1.45795 0.0005
} -result 1

test inj-z-off {the shunted cap and the fixed load add, with a positive sign} -body {
    near [value_of [run_case inj_z_known.spice] inj_off_ff] 120.0 0.05
} -result 1

# broken inputs
test inj-z-missing {a missing core current fails and prints no figure} -body {
    failed_without [run_case inj_z_missing.spice] {inj_z_kohm inj_off_ff}
} -result {1 0}

test inj-z-noenable {an enable source under another name fails} -body {
    failed_without [run_case inj_z_noenable.spice] {inj_z_kohm inj_off_ff}
} -result {1 0}

cleanupTests
