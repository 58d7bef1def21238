set root [file dirname [file dirname [file normalize [info script]]]]
set timeout_s 300

# the one count that a testbench prints as "NAME = N", or an error
proc summary {text name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
    if {![llength $lines]} {
        error "no $name line in the testbench output"
    }
    if {[llength $lines] > 1} {
        error "$name printed [llength $lines] times"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$name = (\\d+)$" $line -> count]} {
        error "unparsed summary: $line"
    }
    scan $count %d count
    return $count
}

# compiles and runs one testbench in folder, returns what vvp printed
proc simulate {folder top sources} {
    global timeout_s
    file mkdir $folder
    set command_file [file join $folder $top.cmd]
    set stream [open $command_file w]
    puts $stream "+timescale+1ns/1ps"
    foreach source $sources {
        puts $stream [file normalize $source]
    }
    close $stream

    set image [file join $folder $top.vvp]
    set compile_log [file join $folder $top.iverilog.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -c $command_file -s $top -o $image >& $compile_log}]} {
        error "iverilog failed on $top, see $compile_log"
    }

    set log [file join $folder $top.log]
    set status [catch {exec timeout $timeout_s vvp -n $image >& $log} message options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            error "vvp timed out after $timeout_s s on $top, see $log"
        }
        error "vvp failed on $top, see $log"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    return $text
}

proc main {} {
    global root env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build seq_sim]
    }
    set model [file join $root model suntap_rn.sv]
    set sequencer [file join $root rtl seq.sv]
    set benches [file join $root benches seq]

    set status [catch {
        set text [simulate $folder seq_tb [list $model $sequencer [file join $benches seq_tb.sv]]]
        set failures [summary $text failures]
        foreach line [regexp -all -inline -line {^miss: .*$} $text] {
            puts stderr $line
        }
        set text [simulate $folder reset_tb [list $model $sequencer [file join $benches reset_tb.sv]]]
        set unknown [summary $text unknown_outputs]
        foreach line [regexp -all -inline -line {^unknown: .*$} $text] {
            puts stderr $line
        }
    } message]
    if {$status} {
        puts stderr "ERROR: $message"
        exit 1
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
