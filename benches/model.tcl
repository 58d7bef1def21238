# model bench: transistor power sweep and small-signal runs of the chip in its application load,
# fit of k1 and k3, and the real-number model in Icarus with those parameters

set root [pwd]
source [file join $root benches lib command.tcl]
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

command_setup

# transistors
proc application_deck {name levels} {
    global root tran_stop window_from window_periods
    set text [string map [list __LEVELS__ $levels __TSTOP__ $tran_stop __FROM__ $window_from \
        __PERIODS__ $window_periods] [read_file [file join $root benches model app.spice]]]
    return [write_deck $name $text]
}

proc measure {deck} {
    if {[catch {read_ngspice_log [run_ngspice $deck]} result]} {
        fail "[file tail $deck]: $result"
    }
    return $result
}

set measured [measure [application_deck application $levels]]
set ports [measure [write_deck ports [read_file [file join $root benches model sp.spice]]]]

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
    set more [dict get [measure [application_deck application[expr {-$shift}]db $lower]] sweep]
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
