package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts vss_sweep.tcl]

# K falling linearly through 1 at a known inductance
proc linear_k {crossing inductance} {
    expr {1.0 + ($crossing - $inductance)/0.5e-9}
}

test vss-1.1 {least K of two runs, the smaller one printed first} -body {
    least_k "sp tt lbond=0.5n lvss=0.3n: s21_db=18.8, s11_db=-13.5, k_min=1.2168, delta_max=0.61795
sp tt lbond=1n lvss=0.3n: s21_db=16.0, s11_db=-18.4, k_min=1.7307, delta_max=0.61781" 2
} -result 1.2168

test vss-1.2 {least K of two runs, the smaller one printed last} -body {
    least_k "sp tt lbond=0.5n lvss=0.3n: s21_db=18.8, s11_db=-13.5, k_min=1.7307, delta_max=0.61795
sp tt lbond=1n lvss=0.3n: s21_db=16.0, s11_db=-18.4, k_min=-0.58026, delta_max=0.61781" 2
} -result -0.58026

test vss-1.3 {a run without k_min fails} -body {
    least_k "sp tt lbond=0.5n lvss=0.3n: s21_db=18.8, s11_db=-13.5, delta_max=0.61795" 1
} -returnCodes error -match glob -result {no k_min*}

test vss-1.4 {a garbled k_min fails} -body {
    least_k "sp tt lbond=0.5n lvss=0.3n: s21_db=18.8, k_min=nan, delta_max=0.61795" 1
} -returnCodes error -match glob -result {k_min is not a number*}

test vss-1.5 {output with no sp run fails} -body {
    least_k "Not a sign-off." 2
} -returnCodes error -result {0 sp runs printed, not 2}

test vss-1.6 {one bond-wire end missing fails} -body {
    least_k "sp tt lbond=0.5n lvss=0.3n: s21_db=18.8, s11_db=-13.5, k_min=1.7307, delta_max=0.61795" 2
} -returnCodes error -result {1 sp runs printed, not 2}

test vss-2.1 {bisection finds a crossing at 0.45 nH within one step} -body {
    set found [largest_stable {linear_k 0.45e-9} 0.1e-9 2e-9 7]
    list [expr {$found <= 0.45e-9}] [expr {0.45e-9 - $found < 1.5e-11}]
} -result {1 1}

test vss-2.2 {a crossing at 1.2 nH is not mistaken for one at half or twice the value} -body {
    set found [largest_stable {linear_k 1.2e-9} 0.1e-9 2e-9 7]
    expr {abs($found - 1.2e-9) < 1.5e-11}
} -result 1

test vss-2.3 {unstable at the low end fails} -body {
    largest_stable {linear_k 0.05e-9} 0.1e-9 2e-9 7
} -returnCodes error -match glob -result {K is not above 1 at the low end*}

test vss-2.4 {stable at the high end fails} -body {
    largest_stable {linear_k 3e-9} 0.1e-9 2e-9 7
} -returnCodes error -match glob -result {K stays above 1 up to the high end*}

cleanupTests
