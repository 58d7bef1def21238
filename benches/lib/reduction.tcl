# the lines of one subcircuit's definition in a netlist, from .subckt to its .ends, as {first last}
proc subckt_span {lines name} {
    set spans {}
    set first -1
    foreach index [lsearch -all -regexp $lines {^\s*\.(?:subckt|SUBCKT|ends|ENDS)}] {
        set line [string tolower [lindex $lines $index]]
        if {[regexp {^\s*\.subckt\s+(\S+)} $line -> found] && $found eq [string tolower $name]} {
            set first $index
        } elseif {$first >= 0 && [regexp {^\s*\.ends} $line]} {
            lappend spans [list $first $index]
            set first -1
        }
    }
    if {[llength $spans] != 1} {
        error "the netlist defines $name [llength $spans] times, not once"
    }
    return [lindex $spans 0]
}

# the netlist with one subcircuit's definition swapped for another text of the same subcircuit
proc replace_subckt {netlist name replacement} {
    set lines [split $netlist \n]
    lassign [subckt_span $lines $name] first last
    set new [split $replacement \n]
    if {[catch {subckt_span $new $name} span]} {
        error "the replacement: $span"
    }
    lassign $span from to
    return [join [lreplace $lines $first $last {*}[lrange $new $from $to]] \n]
}

# how far the benches' netlist reads from the reference, from each one's printed s11_db and k_min
proc reduction_errors {reduced reference} {
    set errors [dict create]
    foreach {name figure} {s11_err_db s11_db k_err k_min} {
        dict set errors $name [expr {abs([dict get $reduced $figure] - [dict get $reference $figure])}]
    }
    return $errors
}
