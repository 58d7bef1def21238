# runs every tests/*.test file in its own tclsh and fails on any failed test that tests/misses does not list

set here [file dirname [file normalize [info script]]]

set listed [dict create]
set misses [file join $here misses]
if {[file exists $misses]} {
    set stream [open $misses]
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set listed [lindex $line 0] [lrange $line 1 end]
    }
    close $stream
}

set broken 0
set files [lsort [glob -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    exit 1
}
# every file runs at once in its own tclsh, and their outputs are read in order
set pipes [dict create]
foreach file $files {
    dict set pipes $file [open "|[list [info nameofexecutable] $file 2>@1]" r]
}
foreach file $files {
    set pipe [dict get $pipes $file]
    set text [read $pipe]
    catch {close $pipe}
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
        puts "[file tail $file]: no tcltest summary, so it did not run to the end"
        puts $text
        incr broken
        continue
    }
    set names [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text]
    set failures {}
    foreach {whole name} $names { lappend failures $name }
    set failures [lsort -unique $failures]
    foreach name $failures {
        if {[dict exists $listed $name]} {
            puts "listed miss: $name ([dict get $listed $name])"
        } else {
            puts "FAILED: $name"
            incr broken
        }
    }
    if {$skipped > 0} {
        puts "[file tail $file]: $skipped tests skipped"
        incr broken
    }
    puts "[file tail $file]: $total tests, $passed passed, [llength $failures] failed"
    if {$failed != [llength $failures]} {
        puts "[file tail $file]: $failed failures counted but [llength $failures] named"
        incr broken
    }
}
if {$broken} {
    puts "$broken problems in the project's own tests"
    exit 1
}
puts "project tests passed"
