package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests seq_sim]
source [file join $root benches seq_sim.tcl]

set model [file join $root model suntap_rn.sv]
set seq_tb [file join $root benches seq seq_tb.sv]
set reset_tb [file join $root benches seq reset_tb.sv]

# summary lines
test seq_sim-1.1 {a summary with 3 failures among miss lines reads 3} -body {
    summary "miss: comp_high: pass 1 fail 0 at the verdict, expected FAIL\nfailures = 3\nseq_tb.sv:170: \$finish called" failures
} -result 3

test seq_sim-1.2 {each count is read under its own name, in either order} -body {
    list [summary "failures = 5\nunknown_outputs = 2" unknown_outputs] \
        [summary "unknown_outputs = 2\nfailures = 5" failures]
} -result {2 5}

test seq_sim-1.3 {a missing summary fails} -body {
    summary "miss: healthy: no flag latched\n" failures
} -returnCodes error -result {no failures line in the testbench output}

test seq_sim-1.4 {a garbled summary fails} -body {
    set messages {}
    foreach text {"failures = three" "failures = 3.0" "failures = -1" "failures = 3 4" "failures ="} {
        lappend messages [catch {summary $text failures}]
    }
    set messages
} -result {1 1 1 1 1}

test seq_sim-1.5 {a summary printed twice fails} -body {
    summary "failures = 0\nfailures = 2" failures
} -returnCodes error -result {failures printed 2 times}

# tool failures
test seq_sim-2.1 {a missing source fails the compile} -body {
    simulate [file join $work missing] seq_tb [list $model [file join $cases nosuch.sv] $seq_tb]
} -returnCodes error -match glob -result {iverilog failed on seq_tb*}

test seq_sim-2.2 {a testbench that never finishes times out} -body {
    set saved $timeout_s
    set timeout_s 1
    set status [catch {simulate [file join $work hang] hang_tb [list [file join $cases hang_tb.sv]]} message]
    set timeout_s $saved
    list $status [string match {vvp timed out*} $message]
} -result {1 1}

# broken sequencers
test seq_sim-3.1 {a sequencer that always reads PASS misses the three FAIL cases} -body {
    summary [simulate [file join $work pass_always] seq_tb \
        [list $model [file join $cases seq_pass_always.sv] $seq_tb]] failures
} -result 3

test seq_sim-3.2 {a reset that waits for a clock leaves all 8 outputs unknown before the first edge} -body {
    summary [simulate [file join $work sync_reset] reset_tb \
        [list $model [file join $cases seq_sync_reset.sv] $reset_tb]] unknown_outputs
} -result 8

test seq_sim-3.3 {the sequencer resets to known outputs} -body {
    summary [simulate [file join $work reset] reset_tb \
        [list $model [file join $root rtl seq.sv] $reset_tb]] unknown_outputs
} -result 0

test seq_sim-3.4 {the planted early verdict is counted} -body {
    set folder [file join $work verdict_early]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy [file join $root rtl seq.sv] [file join $folder rtl]
    exec patch -s -p1 -d $folder -i [file join $root tests faults seq_verdict_early.patch]
    expr {[summary [simulate $folder seq_tb [list $model [file join $folder rtl seq.sv] $seq_tb]] failures] > 0}
} -result 1

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
