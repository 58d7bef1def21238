source [file join [file dirname [info script]] common.tcl]

# the offset_mv figures of one case and whether the measurement reported an error
proc offset_case {name} {
    set result [run_case offset_$name.spice]
    if {[dict exists [dict get $result unparsed] offset_mv]} {
        error "offset_mv was printed as [dict get [dict get $result unparsed] offset_mv], not a number"
    }
    set values [dict get $result values]
    set figures [expr {[dict exists $values offset_mv] ? [dict get $values offset_mv] : {}}]
    return [list $figures [regexp {offset: error} [dict get $result log]]]
}

# "ok" when a case prints exactly one figure within 0.05 mV of the expected trip, else what it printed
proc trip_near {name expected} {
    lassign [offset_case $name] figures reported
    if {[llength $figures] != 1 || $reported} {
        return "figures {$figures}, error reported $reported"
    }
    set value [lindex $figures 0]
    if {abs($value - $expected) > 0.05} {
        return "offset_mv $value"
    }
    return ok
}

test offset-1.1 {known trip between the +1 and +3 mV edges} -body {
    trip_near known 2.0
} -result ok

test offset-1.2 {trip at the second edge, the first that can differ} -body {
    trip_near start -8.0
} -result ok

test offset-1.3 {trip at the last edge of the ramp} -body {
    trip_near end 8.0
} -result ok

test offset-1.4 {a falling output gives the same trip} -body {
    trip_near falling 2.0
} -result ok

test offset-2.1 {an output that never changes gives no figure} -body {
    offset_case never
} -result {{} 1}

test offset-2.2 {an output already changed at the first decision gives no figure} -body {
    offset_case early
} -result {{} 1}

test offset-2.3 {a missing output vector gives no figure} -body {
    lindex [offset_case missing] 0
} -result {}

cleanupTests
