# the plumbing of the command benches: the corner's header and netlist from signoff, the top level around
# the netlist's blocks, decks written to the run folder and ngspice runs there

set bench_name [file rootname [file tail $::argv0]]

proc fail {message} {
    global bench_name
    puts stderr "$bench_name: $message"
    exit 1
}

proc read_file {path} {
    if {![file exists $path]} {
        fail "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# the top level of ip/suntap.spice with the blocks that the netlist does not define read in from ip/
proc top_level {root netlist} {
    set defined [regexp -all -inline -line {^\.subckt\s+(\S+)} $netlist]
    set cells {}
    foreach {whole name} $defined { lappend cells [string tolower $name] }
    set chip {}
    foreach line [split [read_file [file join $root ip suntap.spice]] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> included]} {
            set text [read_file [file join $root ip $included]]
            if {![regexp -line {^\.subckt\s+(\S+)} $text -> name]} {
                fail "ip/$included defines no subcircuit"
            }
            if {[string tolower $name] ni $cells} {
                append chip [string map [list {$ROOT} $root] $text] \n
            }
        } else {
            append chip $line \n
        }
    }
    return $chip
}

# signoff's corner: run folder, header and netlist, and the top level around them
proc command_setup {} {
    global env root work header netlist chip parameters
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set, so there is no corner to simulate"
        }
    }
    set work $env(SIGNOFF_DIR)
    file mkdir $work
    set header [read_file $env(SIGNOFF_HEADER)]
    set netlist [read_file $env(SIGNOFF_NETLIST)]
    set chip [top_level $root $netlist]

    # signoff's parameters again after the board's defaults, which they must override
    set parameters [join [regexp -all -inline -line {^\.param\s.*$} $header] \n]

    # signoff's start-up lines, which its own decks read from the run's .spiceinit: without ngbehavior=hsa a
    # device with several fingers is binned by its whole width
    set stream [open [file join $work .spiceinit] w]
    puts $stream "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $stream
}

# a deck in the run folder: header, blocks, top level, board, parameters, then the body
proc write_deck {name body {cells ""}} {
    global work chip root parameters env
    if {$cells eq ""} {
        set cells $env(SIGNOFF_NETLIST)
    }
    set body [string map [list {.include lib/} ".include $root/benches/lib/"] $body]
    set deck [file join $work $name.sp]
    set stream [open $deck w]
    puts $stream "SUNTAP command bench, $name"
    puts $stream ".include $env(SIGNOFF_HEADER)"
    puts $stream ".include $cells"
    puts $stream $chip
    puts $stream ".include $root/benches/board.spice"
    puts $stream $parameters
    puts $stream $body
    close $stream
    return $deck
}

# ngspice in the run folder; returns its log, and fails on an exit code or an error line
proc run_ngspice {deck} {
    global work
    set log [file rootname $deck].log
    set here [pwd]
    cd $work
    set code [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$code} {
        fail "ngspice failed on [file tail $deck]: $message (log in $log)"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {Timestep too small|aborted} $line]} {
            fail "[file tail $deck]: ngspice: [string trim $line] (log in $log)"
        }
    }
    return $text
}

# a plain bench deck as the body of a command bench's deck: its title and its includes of the chip and the
# board go, since write_deck puts signoff's netlist and the board there
proc deck_body {path} {
    set lines [lrange [split [read_file $path] \n] 1 end]
    set body {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\.\./ip/\S+|board\.spice)\s*$} $line]} {
            continue
        }
        lappend body $line
    }
    return [join $body \n]
}

# the figures that a deck printed as "name = number", each exactly once
proc printed_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $figures $name]} {
                error "$name was printed twice"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$name was printed as '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name was printed"
        }
    }
    return $figures
}
