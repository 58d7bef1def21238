package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# run one case deck in a scratch folder of its own and return a dict:
# values (name -> list of numbers), errors (lines), exit (code)
proc run_case {name} {
    global root cases
    set deck [file join $cases $name]
    if {![file exists $deck]} {
        error "no test case $deck"
    }
    set folder [file join $root build tests [file rootname $name]]
    file delete -force $folder
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $init
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck 2>@1} text options]
    cd $here
    set exitcode 0
    if {$code} {
        set exitcode [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $exitcode]} { set exitcode 1 }
    }
    set values [dict create]
    set unparsed [dict create]
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> key value]} {
            if {[string is double -strict $value] && ![string match -nocase *nan* $value]} {
                dict lappend values [string tolower $key] $value
            } else {
                dict lappend unparsed [string tolower $key] $value
            }
        }
        if {[regexp -nocase {^\s*error|failed!|aborted|timestep too small} $line]} {
            lappend errors [string trim $line]
        }
    }
    return [dict create values $values unparsed $unparsed errors $errors exit $exitcode log $text]
}

# the single value printed under a name, or an error
proc value_of {result key} {
    set values [dict get $result values]
    if {[dict exists [dict get $result unparsed] $key]} {
        error "$key was printed as [dict get [dict get $result unparsed] $key], not a number"
    }
    if {![dict exists $values $key]} {
        error "no figure $key was printed"
    }
    return [lindex [dict get $values $key] end]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
