package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib command.tcl]
source [file join $root benches lib reduction.tcl]

set chip ".subckt lna_bias a b\nr1 a b 1\n.ends\n.subckt lna_core rfin vss\nr1 rfin vss 1\n.ends lna_core\n.subckt pdet c\n.ends"

test errors-known {s11 and k errors from two known runs} -body {
    set errors [reduction_errors {s11_db -10.30 k_min 1.50} {s11_db -9.90 k_min 1.62}]
    list [format %.3f [dict get $errors s11_err_db]] [format %.3f [dict get $errors k_err]]
} -result {0.400 0.120}

test errors-both-orders {the error is the same whichever netlist reads better} -body {
    set one [reduction_errors {s11_db -10.30 k_min 1.50} {s11_db -9.90 k_min 1.62}]
    set other [reduction_errors {s11_db -9.90 k_min 1.62} {s11_db -10.30 k_min 1.50}]
    expr {[dict get $one s11_err_db] == [dict get $other s11_err_db] && [dict get $one k_err] == [dict get $other k_err]}
} -result 1

test errors-missing {a run without k_min fails} -body {
    reduction_errors {s11_db -10.3} {s11_db -9.9 k_min 1.62}
} -returnCodes error -match glob -result {*k_min*}

test printed-known {figures are read from name = number lines, others ignored} -body {
    printed_figures "s11_db = -10.25\nnoise = 3\nk_min = 1.6119\n" {s11_db k_min}
} -result {s11_db -10.25 k_min 1.6119}

test printed-missing {a figure that was not printed fails} -body {
    printed_figures "s11_db = -10.25\n" {s11_db k_min}
} -returnCodes error -result {no figure k_min was printed}

test printed-garbled {a figure printed as nan fails} -body {
    printed_figures "s11_db = nan\nk_min = 1.6\n" {s11_db k_min}
} -returnCodes error -match glob -result {*not a number*}

test printed-twice {a figure printed twice fails} -body {
    printed_figures "s11_db = -10\ns11_db = -11\nk_min = 1.6\n" {s11_db k_min}
} -returnCodes error -result {s11_db was printed twice}

test replace-known {only the named subcircuit is swapped} -body {
    set text [replace_subckt $chip lna_core "* reference\n.SUBCKT lna_core rfin vss\nr1 rfin n 1\nr2 n vss 2\n.ENDS lna_core"]
    list [regexp -all {\.(?:subckt|SUBCKT) } $text] [string match "*r2 n vss 2*" $text] [string match "*r1 rfin vss 1*" $text] \
        [string match "*.subckt lna_bias a b\nr1 a b 1*" $text]
} -result {3 1 0 1}

test replace-absent {a netlist without the subcircuit fails} -body {
    replace_subckt ".subckt pdet c\n.ends" lna_core ".subckt lna_core a\n.ends"
} -returnCodes error -match glob -result {*0 times*}

test replace-twice {a netlist that defines the subcircuit twice fails} -body {
    replace_subckt "$chip\n.subckt lna_core a\n.ends" lna_core ".subckt lna_core a\n.ends"
} -returnCodes error -match glob -result {*2 times*}

test replace-wrong-reference {a reference of another subcircuit fails} -body {
    replace_subckt $chip lna_core ".subckt lna_bias a b\n.ends"
} -returnCodes error -match glob -result {the replacement*}

test deck-body {the title and the chip and board includes leave the sp deck} -body {
    set body [deck_body [file join $root benches sp.spice]]
    list [regexp -line {^\.include \.\./ip/} $body] [regexp -line {^\.include board} $body] \
        [regexp -line {^\.include lib/sparams.inc} $body] [regexp {^SUNTAP} $body] [regexp -line {^v1 port1} $body]
} -result {0 0 1 0 1}

test bench-no-corner {the bench fails outside signoff, with no corner to simulate} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {exec tclsh [file join $root benches reduction_check.tcl] 2>@1} message]
    array set ::env $saved
    list $code [string match *SIGNOFF_DIR* $message]
} -result {1 1}

cleanupTests
