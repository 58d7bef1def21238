#!/usr/bin/env tclsh

# the one value of a key in a flat json metrics file, checked against pattern
proc json_value {file key pattern} {
    if {![file isfile $file]} {
        error "no report $file"
    }
    set stream [open $file]
    set text [read $stream]
    close $stream

    # the flow repeats some keys, so every occurrence must agree
    regsub -all {\W} $key {\\&} quoted
    set values [regexp -all -inline -- "\"$quoted\"\\s*:\\s*(\[^,\}\\s\]*)" $text]
    if {![llength $values]} {
        error "no $key in $file"
    }
    set value {}
    foreach {whole found} $values {
        if {![regexp -- $pattern $found]} {
            error "$key in $file is not a number: $found"
        }
        if {$value ne "" && $found != $value} {
            error "$key in $file is given as both $value and $found"
        }
        set value $found
    }
    return $value
}

set integer_pattern {^(0|[1-9][0-9]*)$}
set number_pattern {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}

# route violations and the worst slacks in ns, from the flow's logs and finish report
proc read_results {route_json report_json finish_report corners} {
    global integer_pattern number_pattern
    set results [dict create]
    dict set results route_violations \
        [json_value $route_json detailedroute__route__drc_errors $integer_pattern]
    foreach {name key} {setup_slack_ns finish__timing__setup__ws hold_slack_ns finish__timing__hold__ws} {
        set slack [json_value $report_json $key $number_pattern]

        # an endpoint-free check reports a huge slack, which must not pass as met
        if {abs($slack) >= 1e3} {
            error "$key in $report_json is $slack, so no path was timed"
        }
        dict set results $name $slack
    }

    # the json keys are the worst over every corner loaded, so each corner must appear in the report
    if {![file isfile $finish_report]} {
        error "no report $finish_report"
    }
    set stream [open $finish_report]
    set text [read $stream]
    close $stream
    foreach corner $corners {
        if {![regexp -line -- "^Corner: $corner\$" $text]} {
            error "corner $corner is not timed in $finish_report"
        }
    }
    return $results
}

proc run_flow {root work} {
    set flow_home $::env(FLOW_HOME)
    set work_home [file join $work flow]
    set scratch [file join $work tmp]
    file delete -force $work_home $scratch
    file mkdir $work_home $scratch
    set log [file join $work flow.log]

    set ::env(TMPDIR) $scratch

    # yosys-abc takes its commands through readline, which waited for input forever with TERM unset or dumb
    # and no terminal (as under signoff in an empty environment), so the flow gets a terminal type
    if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
        set ::env(TERM) xterm
    }
    set make [list make -C $flow_home DESIGN_CONFIG=[file join $root flow seq config.mk] \
        WORK_HOME=$work_home NUM_CORES=1]
    set start [clock seconds]

    # synthesis takes seconds, so a hang there shows within a minute instead of at signoff's time-out
    if {[catch {exec timeout 60 {*}$make synth >& $log.synth} message options]} {
        if {[lindex [dict get $options -errorcode] end] == 124} {
            error "synthesis timed out after 60 s, see $log.synth"
        }
        error "synthesis failed, see $log.synth"
    }

    set status [catch {exec timeout 900 {*}$make >& $log}]
    puts stderr "flow took [expr {[clock seconds] - $start}] s, log $log"
    if {$status} {
        error "the flow failed or timed out, see $log"
    }

    set logs [file join $work_home logs sky130hd seq base]
    set reports [file join $work_home reports sky130hd seq base]
    return [read_results [file join $logs 5_2_route.json] [file join $logs 6_report.json] \
        [file join $reports 6_finish.rpt] {slow fast}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build seq_flow]
    }
    if {![info exists env(FLOW_HOME)]} {
        puts stderr "FLOW_HOME is not set"
        exit 1
    }
    if {[catch {run_flow $root $work} results]} {
        puts stderr $results
        exit 1
    }
    dict for {name value} $results {
        puts "$name = $value"
    }
}
