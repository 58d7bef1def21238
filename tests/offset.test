package require tcltest 2.5
namespace import ::tcltest::*

set cases [file normalize [file join [file dirname [info script]] cases]]

# runs one case deck and returns its offset_mv figures and whether the measurement reported an error
proc run_case {name} {
    global cases
    set deck [file join $cases offset_$name.spice]
    if {![file exists $deck]} {
        error "missing case $deck"
    }
    set here [pwd]
    cd $cases
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$status && [string match "*couldn't execute*" $log]} {
        error "ngspice not found"
    }

    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^offset_mv\s+=\s+(\S+)} [string trim $line] -> value]} {
            if {![string is double -strict $value]} {
                error "unparsed offset_mv: $line"
            }
            lappend figures $value
        }
    }
    return [list $figures [regexp {offset: error} $log]]
}

# "ok" when a case prints exactly one figure within 0.05 mV of the expected trip, else what it printed
proc trip_near {name expected} {
    lassign [run_case $name] figures reported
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
    run_case never
} -result {{} 1}

test offset-2.2 {an output already changed at the first decision gives no figure} -body {
    run_case early
} -result {{} 1}

test offset-2.3 {a missing output vector gives no figure} -body {
    lindex [run_case missing] 0
} -result {}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
