package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests seq]

# the library sits under a mixed-case folder so that a path lowered by ngspice fails to load
set library_root [file join $work CoSimRoot]

set period 10e-9
set vdd 1.8
set output_delay_max 1.5e-9
set flag_delay_max 3e-9

proc build_library {} {
    global root library_root
    set folder [file join $library_root build cosim]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {
        exec ngspice -- vlnggen --top-module seq_cosim \
            [file join $root rtl seq_cosim.sv] [file join $root rtl seq.sv] >& vlnggen.log
    } message]
    cd $here

    # vlnggen names the library after a .v source only, so .sv sources leave it as .so
    if {[file exists [file join $folder .so]]} {
        file rename -force [file join $folder .so] [file join $folder seq_cosim.so]
    }
    if {$status || ![file exists [file join $folder seq_cosim.so]]} {
        error "cosim library not built: $message"
    }
}

proc prepare_deck {folder library} {
    global root cases
    file delete -force $folder
    file mkdir $folder

    set source [open [file join $root ip seq.spice]]
    set text [read $source]
    close $source
    if {[string first {$ROOT} $text] < 0} {
        error "no \$ROOT in ip/seq.spice"
    }
    set sink [open [file join $folder seq.spice] w]
    puts -nonewline $sink [string map [list {$ROOT} $library] $text]
    close $sink

    set source [open [file join $cases seq_cosim.spice]]
    set text [read $source]
    close $source
    if {[string first ../../ip/seq.spice $text] < 0} {
        error "seq_cosim.spice does not include ../../ip/seq.spice"
    }
    set sink [open [file join $folder seq_cosim.spice] w]
    puts -nonewline $sink [string map {../../ip/seq.spice seq.spice} $text]
    close $sink

    file copy -force [file join $cases seq_measure.inc] $folder
    set sink [open [file join $folder .spiceinit] w]
    puts $sink "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $sink
}

# returns a list of runs, each a dict of the figures printed after its "run = N" line
proc run_deck {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b seq_cosim.spice >& seq_cosim.log}]
    cd $here
    set source [open [file join $folder seq_cosim.log]]
    set log [read $source]
    close $source
    if {$status} {
        error "ngspice failed, see [file join $folder seq_cosim.log]"
    }
    foreach pattern {{failed to load} {Cannot open} {^Error} {error:}} {
        if {[regexp -line -nocase -- $pattern $log line]} {
            error "ngspice reported: $line"
        }
    }

    set runs {}
    set current {}
    foreach line [split $log \n] {
        if {[regexp {^run = (\d+)$} [string trim $line] -> number]} {
            if {$number != [llength $runs] + 1} {
                error "run $number out of order"
            }
            lappend runs {}
            continue
        }
        if {![llength $runs]} {
            continue
        }
        if {[regexp {^(\w+)\s+=\s+(\S+)} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "unparsed figure: $line"
            }
            set figures [lindex $runs end]
            if {[dict exists $figures $name]} {
                error "$name printed twice in run [llength $runs]"
            }
            dict set figures $name $value
            lset runs end $figures
        }
    }
    return $runs
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "missing figure $name"
    }
    return [dict get $figures $name]
}

# returns the list of violations of the cycle table in one run
proc check_run {figures flag} {
    global period vdd output_delay_max flag_delay_max
    set other [expr {$flag eq "pass" ? "fail" : "pass"}]
    set faults {}

    set first [figure $figures clk_first]
    set start [figure $figures test_en_rise]
    set edge0 [expr {$first + ceil(($start - $first) / $period) * $period}]

    set events {
        det_en_rise 2 sample_rise 2 sample_fall 20
        cmp_rise1 21 cmp_fall1 22 inj_rise 22
        cmp_rise2 31 cmp_fall2 32 inj_fall 32
    }
    foreach {name cycle} $events {
        set late [expr {[figure $figures $name] - $edge0 - $cycle * $period}]
        if {$late < 0 || $late > $output_delay_max} {
            lappend faults "$name [format %.2f [expr {$late * 1e9}]] ns from edge $cycle"
        }
    }
    set late [expr {[figure $figures flag_rise] - $edge0 - 32 * $period}]
    if {$late < 0 || $late > $flag_delay_max} {
        lappend faults "flag [format %.2f [expr {$late * 1e9}]] ns from edge 32"
    }

    # high time of each output against its count of cycles
    set stop [expr {400e-9 + 0.1e-9}]
    set areas [list \
        det_en_area [expr {$stop - $edge0 - 2 * $period}] \
        sample_area [expr {18 * $period}] \
        cmp_area [expr {2 * $period}] \
        inj_area [expr {10 * $period}]]
    foreach {name high} $areas {
        set ratio [expr {[figure $figures $name] / ($vdd * $high)}]
        if {abs($ratio - 1) > 0.02} {
            lappend faults "$name [format %.3f $ratio] of expected"
        }
    }

    set low [expr {0.1 * $vdd}]
    foreach {name limit} [list outputs_idle $low flags_early $low ${other}_max $low outputs_reset $low] {
        if {[figure $figures $name] > $limit} {
            lappend faults "$name [figure $figures $name] V"
        }
    }
    foreach name [list ${flag}_end det_en_end] {
        if {[figure $figures $name] < 0.9 * $vdd} {
            lappend faults "$name [figure $figures $name] V"
        }
    }
    set delay [expr {[figure $figures flag_rise] - $start}]
    if {$delay > 500e-9 || $delay < 320e-9} {
        lappend faults "test_en to flag [format %.1f [expr {$delay * 1e9}]] ns"
    }
    return $faults
}

set built [catch build_library build_message]
proc need_library {} {
    global built build_message
    if {$built} {
        error $build_message
    }
}

set runs {}
proc good_runs {} {
    global runs work library_root
    need_library
    if {![llength $runs]} {
        prepare_deck [file join $work good] $library_root
        set runs [run_deck [file join $work good]]
    }
    return $runs
}

test seq-1.1 {comp rising between the checks gives PASS, cycle table holds} -body {
    check_run [lindex [good_runs] 0] pass
} -result {}

test seq-1.2 {comp high at the pre-check gives FAIL in a second transient} -body {
    check_run [lindex [good_runs] 1] fail
} -result {}

test seq-1.3 {comp stuck low gives FAIL in a third transient} -body {
    check_run [lindex [good_runs] 2] fail
} -result {}

test seq-1.4 {exactly three runs, each after an operating point} -body {
    llength [good_runs]
} -result 3

test seq-2.1 {the PASS run judged as FAIL is caught} -body {
    expr {[llength [check_run [lindex [good_runs] 0] fail]] > 0}
} -result 1

test seq-2.2 {a missing library fails the run instead of passing with idle outputs} -body {
    need_library
    set folder [file join $work missing]
    prepare_deck $folder [file join $work NoSuchRoot]
    catch {run_deck $folder} message
    string match "ngspice reported:*" $message
} -result 1

test seq-2.3 {a missing figure fails} -body {
    check_run [dict remove [lindex [good_runs] 0] inj_rise] pass
} -returnCodes error -result {missing figure inj_rise}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
