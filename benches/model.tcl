# model bench: transistor power sweep and small-signal runs of the chip in its application load,
# fit of k1 and k3, and the real-number model in Icarus with those parameters

set root [pwd]
source [file join $root benches model lib.tcl]

# available power of the sweep in dBm, and the compression beyond which a point is left out of the fit
set levels {-36 -32 -28 -24 -20 -16}
set compression_limit 0.1
set least_points 5
set extension_db 12

# each level settles for 6 ns, within 1e-5 of its amplitude at 27 ns, then the amplitude is taken over 12 periods
set tran_stop 14n
set window_from 6e-9
set window_periods 12

proc fail {message} {
    puts stderr "model bench: $message"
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

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set, so there is no corner to simulate"
    }
}
set work $env(SIGNOFF_DIR)
file mkdir $work
set header [read_file $env(SIGNOFF_HEADER)]
set netlist [read_file $env(SIGNOFF_NETLIST)]

# the top level without the blocks that the netlist already holds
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

# signoff's parameters again after the board's defaults, which they must override
set parameters [join [regexp -all -inline -line {^\.param\s.*$} $header] \n]

proc write_deck {name body} {
    global work header chip root parameters env
    set body [string map [list {.include lib/} ".include $root/benches/lib/"] $body]
    set deck [file join $work $name.sp]
    set stream [open $deck w]
    puts $stream "SUNTAP model bench, $name"
    puts $stream ".include $env(SIGNOFF_HEADER)"
    puts $stream ".include $env(SIGNOFF_NETLIST)"
    puts $stream $chip
    puts $stream ".include $root/benches/board.spice"
    puts $stream $parameters
    puts $stream $body
    close $stream
    return $deck
}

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
    if {[catch {read_ngspice_log [read_file $log]} result]} {
        fail "[file tail $deck]: $result"
    }
    return $result
}

# transistors
proc application_deck {name levels} {
    global root tran_stop window_from window_periods
    set text [string map [list __LEVELS__ $levels __TSTOP__ $tran_stop __FROM__ $window_from \
        __PERIODS__ $window_periods] [read_file [file join $root benches model app.spice]]]
    return [write_deck $name $text]
}

set measured [run_ngspice [application_deck application $levels]]
set ports [run_ngspice [write_deck ports [read_file [file join $root benches model sp.spice]]]]

set small [dict merge [dict get $measured small] [dict get $ports small]]
foreach {name count} {gain 2 zout 2 nf 1 s21 2} {
    if {![dict exists $small $name]} {
        fail "the decks printed no small-signal $name"
    }
    if {[llength [dict get $small $name]] != $count} {
        fail "small-signal $name is '[dict get $small $name]', not $count numbers"
    }
}
set sweep [dict get $measured sweep]
if {[llength $sweep] != [llength $levels]} {
    fail "the power sweep gave [llength $sweep] points of [llength $levels]"
}

# a part that compresses early gets the sweep again lower down, so that the fit keeps enough weak points
set shift 0
while {[llength [weak_points $sweep $compression_limit]] < $least_points && $shift > -2 * $extension_db} {
    incr shift -$extension_db
    set lower {}
    foreach level $levels { lappend lower [expr {$level + $shift}] }
    set more [dict get [run_ngspice [application_deck application[expr {-$shift}]db $lower]] sweep]
    if {[llength $more] != [llength $lower]} {
        fail "the power sweep gave [llength $more] points of [llength $lower]"
    }
    lappend sweep {*}$more
}

set weak [weak_points $sweep $compression_limit]
if {[catch {fit_cubic $weak} fit]} {
    fail "[llength $weak] of [llength $sweep] sweep points within [expr {100 * $compression_limit}] % of compression: $fit"
}
set k1 [dict get $fit k1]
set k3 [dict get $fit k3]
lassign [dict get $small zout] zout_re zout_im
lassign [dict get $small gain] gain_re gain_im
lassign [dict get $small s21] s21_re s21_im
set nf_db [dict get $small nf]
set s21_transistor_db [expr {10.0 * log10($s21_re ** 2 + $s21_im ** 2)}]
set k1_ac [expr {hypot($gain_re, $gain_im)}]

# model
set parameters [dict create K1 $k1 K3 $k3 ZOUT_RE $zout_re ZOUT_IM $zout_im NF_DB $nf_db]
if {[catch {run_model $root [file join $work icarus] $parameters} model]} {
    fail "model: $model"
}

puts "k1 = $k1"
puts "k3 = $k3"
puts "fit_points = [llength $weak]"
puts "k1_ac = $k1_ac"
puts "zout_re_ohm = $zout_re"
puts "zout_im_ohm = $zout_im"
puts "nf_db = $nf_db"
puts "s21_transistor_db = $s21_transistor_db"
puts "s21_model_db = [dict get $model s21_db]"
puts "gain_model_db = [dict get $model gain_db]"
puts "fit_iip3_dbm = [iip3_dbm $k1 $k3]"
puts "iip3_dbm = [dict get $model iip3_dbm]"
puts "s21_err_db = [expr {abs([dict get $model s21_db] - $s21_transistor_db)}]"
