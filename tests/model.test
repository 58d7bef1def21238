package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model lib.tcl]
set work [file join $root build tests model]

proc sweep_of {k1 k3 k5 amplitudes} {
    set points {}
    foreach a $amplitudes {
        lappend points [list $a [expr {$k1 * $a + 0.75 * $k3 * $a ** 3 + 0.625 * $k5 * $a ** 5}]]
    }
    return $points
}

set amplitudes {0.005 0.01 0.018 0.028 0.04 0.056}

test fit-known-compressive {k1 and a negative k3 read back from an exact describing function} -body {
    set fit [fit_cubic [sweep_of 20.0 -300.0 0.0 $amplitudes]]
    list [format %.6f [dict get $fit k1]] [format %.4f [dict get $fit k3]]
} -result {20.000000 -300.0000}

test fit-known-expansive {a positive k3 keeps its sign} -body {
    set fit [fit_cubic [sweep_of 5.0 40.0 0.0 $amplitudes]]
    list [format %.6f [dict get $fit k1]] [format %.4f [dict get $fit k3]]
} -result {5.000000 40.0000}

test fit-fifth-order {a fifth-order term does not bend k3} -body {
    set fit [fit_cubic [sweep_of 20.0 -300.0 -20000.0 $amplitudes]]
    list [format %.5f [dict get $fit k1]] [format %.3f [dict get $fit k3]] [format %.1f [dict get $fit k5]]
} -result {20.00000 -300.000 -20000.0}

test fit-order-free {the fit does not depend on the order of the points} -body {
    set points [sweep_of 20.0 -300.0 0.0 $amplitudes]
    set forward [fit_cubic $points]
    set backward [fit_cubic [lreverse $points]]
    expr {abs([dict get $forward k3] - [dict get $backward k3]) < 1e-6}
} -result 1

test fit-too-few {three points do not fix a fit} -body {
    fit_cubic [lrange [sweep_of 20.0 -300.0 0.0 $amplitudes] 0 2]
} -returnCodes error -match glob -result {*at least 4*}

test fit-garbled {a point that is not a number fails} -body {
    fit_cubic [list {0.005 0.1} {0.01 0.2} {0.02 abc} {0.03 0.6}]
} -returnCodes error -match glob -result {*not numeric*}

test fit-negative {an amplitude that is not positive fails} -body {
    fit_cubic [list {0.005 0.1} {0.01 0.2} {0.02 -0.4} {0.03 0.6}]
} -returnCodes error -match glob -result {*not positive*}

test intercept-known {V_IP3 = 2 sqrt(k1 / 3 |k3|) as available dBm: k1 3, k3 -1 gives 2 V, 40 mW} -body {
    format %.4f [iip3_dbm 3.0 -1.0]
} -result [format %.4f [expr {10 * log10(40.0)}]]

test intercept-sign-free {the intercept takes the magnitude of k3} -body {
    expr {[iip3_dbm 3.0 1.0] == [iip3_dbm 3.0 -1.0]}
} -result 1

test weak-known {points beyond the compression limit are left out, in either order} -body {
    set points [sweep_of 20.0 -3000.0 0.0 $amplitudes]
    list [llength [weak_points $points 0.1]] [llength [weak_points [lreverse $points] 0.1]]
} -result {4 4}

test weak-reference {the weakest point is the reference whatever its place in the list} -body {
    set points [list {0.04 0.7} {0.005 0.1} {0.01 0.2}]
    lsort -real -index 0 [weak_points $points 0.05]
} -result {{0.005 0.1} {0.01 0.2}}

set log {
small gain 8.5 15.6
small zout 104.2 -8.6
small nf 1.24
sweep -30 0.01 0.177
sweep -25 0.0177828 0.314
}

test log-known {small-signal values and sweep points are read} -body {
    set result [read_ngspice_log $log]
    list [dict get $result small zout] [dict get $result small nf] [dict get $result sweep]
} -result {{104.2 -8.6} 1.24 {{0.01 0.177} {0.0177828 0.314}}}

test log-error {an ngspice error line fails} -body {
    read_ngspice_log "$log\nError: no such vector amp\n"
} -returnCodes error -match glob -result {ngspice: Error*}

test log-empty-small {a small-signal line with no value fails} -body {
    read_ngspice_log "small zout  \n"
} -returnCodes error -match glob -result {*no value*}

test log-nan {a value printed as nan fails} -body {
    read_ngspice_log "small nf nan\n"
} -returnCodes error -match glob -result {*not numbers*}

test log-short-sweep {a sweep line without its amplitude fails} -body {
    read_ngspice_log "sweep -30 0.01\n"
} -returnCodes error -match glob -result {*level and two amplitudes*}

test figures-missing {a figure that the testbench did not print fails} -body {
    printed_figures "gain_db = 20\n" {gain_db s21_db}
} -returnCodes error -match glob -result {no figure s21_db*}

test figures-garbled {a figure printed as text fails} -body {
    printed_figures "gain_db = twenty\n" {gain_db}
} -returnCodes error -match glob -result {*not a number*}

# the model itself: K1 10 into 100 ohm gives 20 dB, and 10 * |100 || 50| / 100 = 3.333 gives 10.46 dB
test model-known {the model's two-tone intercept, gain and s21 follow its parameters} -body {
    set figures [run_model $root [file join $work known] [dict create K1 10.0 K3 -200.0 ZOUT_RE 100.0 ZOUT_IM 0.0 NF_DB 1.0]]
    list [expr {abs([dict get $figures iip3_dbm] - [iip3_dbm 10.0 -200.0]) < 0.05}] \
        [expr {abs([dict get $figures gain_db] - 20.0) < 0.02}] \
        [expr {abs([dict get $figures s21_db] - 20 * log10(10.0 / 3.0)) < 0.02}]
} -result {1 1 1}

test model-reactive {a reactive output impedance enters s21 through |zout|| 50|} -body {
    set figures [run_model $root [file join $work reactive] [dict create K1 10.0 K3 -200.0 ZOUT_RE 60.0 ZOUT_IM -80.0 NF_DB 1.0]]
    set zout 100.0
    set parallel [expr {50.0 * $zout / hypot(60.0 + 50.0, -80.0)}]
    expr {abs([dict get $figures s21_db] - 20 * log10(10.0 * $parallel / $zout)) < 0.01}
} -result 1

test model-bad-parameter {a parameter the model does not have fails the build} -body {
    run_model $root [file join $work bad] [dict create K1 10.0 K3 -200.0 GARBLE 1.0]
} -returnCodes error -match glob -result {iverilog failed*}

# a cubic compresses by 1 dB where (3/4) |k3| a^2 / k1 = 1 - 10^(-1/20), 9.64 dB under its intercept
test linearity-known {the model's P1dB lies 9.64 dB under its IIP3} -body {
    set text [run_linearity $root [file join $work linearity] [dict create K1 10.0 K3 -200.0 ZOUT_RE 100.0 ZOUT_IM 0.0 NF_DB 1.0]]
    regexp -line {^p1db_dbm = (\S+)$} $text -> p1db
    set expected [expr {[iip3_dbm 10.0 -200.0] + 10 * log10(1 - 10 ** (-1 / 20.0))}]
    expr {abs($p1db - $expected) < 0.1}
} -result 1

test linearity-none {a model that never compresses by 1 dB up to 0 dBm fails} -body {
    run_linearity $root [file join $work linear] [dict create K1 10.0 K3 -0.001 ZOUT_RE 100.0 ZOUT_IM 0.0 NF_DB 1.0]
} -returnCodes error -match glob -result {*no P1dB*}

test bench-no-corner {the bench fails outside signoff, with no corner to simulate} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {exec tclsh [file join $root benches model.tcl] 2>@1} message]
    array set ::env $saved
    list $code [string match *SIGNOFF_DIR* $message]
} -result {1 1}

cleanupTests
