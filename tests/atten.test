source [file join [file dirname [info script]] common.tcl]

proc failed_without {result key} {
    list [expr {[llength [dict get $result errors]] > 0}] [dict exists [dict get $result values] $key]
}

# known answers
test atten-resistive {rf path three times the tone path gives 20 log10(3)} -body {
    near [value_of [run_case atten_resistive.spice] atten_db] 9.5424 0.001
} -result 1

test atten-swapped {the same network with the ports exchanged changes the sign} -body {
    near [value_of [run_case atten_swapped.spice] atten_db] -9.5424 0.001
} -result 1

test atten-reactive {capacitive tone path read at 1.5 GHz} -body {
    near [value_of [run_case atten_reactive.spice] atten_db] 20.0108 0.002
} -result 1

# broken inputs
test atten-missing {a missing emf vector fails and prints no figure} -body {
    failed_without [run_case atten_missing.spice] atten_db
} -result {1 0}

test atten-nosource {a tone generator under another name fails} -body {
    failed_without [run_case atten_nosource.spice] atten_db
} -result {1 0}

cleanupTests
