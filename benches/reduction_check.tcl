# s-parameters of the chip with lna_core as the benches take it (signoff's netlist) and with the full rc
# reference in its place, the same deck and corner for both

set root [pwd]
source [file join $root benches lib command.tcl]
source [file join $root benches lib reduction.tcl]

command_setup

set reference_cell [file join $root build reduced lna_core_ref.spice]
if {[catch {replace_subckt $netlist lna_core [read_file $reference_cell]} reference_netlist]} {
    fail $reference_netlist
}
set reference_cells [file join $work cells_reference.spice]
set stream [open $reference_cells w]
puts $stream $reference_netlist
close $stream

set body [deck_body [file join $root benches sp.spice]]
set figures [dict create]
foreach {name cells} [list reduced $env(SIGNOFF_NETLIST) reference $reference_cells] {
    set log [run_ngspice [write_deck $name $body $cells]]
    if {[catch {printed_figures $log {s21_db s11_db k_min delta_max}} printed]} {
        fail "$name: $printed"
    }
    dict set figures $name $printed
}

foreach {name value} [dict get $figures reduced] {
    puts "$name = $value"
}
foreach {name value} [dict get $figures reference] {
    puts "${name}_reference = $value"
}
dict for {name value} [reduction_errors [dict get $figures reduced] [dict get $figures reference]] {
    puts "$name = [format %.4f $value]"
}
