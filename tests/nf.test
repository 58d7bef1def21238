source [file join [file dirname [info script]] common.tcl]

# tee 25, 100, 25 ohm from 50 ohm: available gain 0.2406, so f = 1 + (t/290 k) 3.15625
test nf-hot {attenuator at 85 C, source referred to 290 K} -body {
    near [value_of [run_case nf_attenuator_hot.spice] nf_db] 6.9002 0.005
} -result 1

test nf-room {attenuator at 27 C} -body {
    near [value_of [run_case nf_attenuator_room.spice] nf_db] 6.3009 0.005
} -result 1

test nf-missing {no noise run fails} -body {
    set result [run_case nf_missing.spice]
    list [expr {[dict get $result exit] != 0}] [dict exists [dict get $result values] nf_db]
} -result {1 0}

test nf-no-source {no resistor named rsource fails} -body {
    set result [run_case nf_no_source.spice]
    list [expr {[dict get $result exit] != 0}] [dict exists [dict get $result values] nf_db]
} -result {1 0}

cleanupTests
