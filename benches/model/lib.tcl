source [file join [file dirname [file normalize [info script]]] .. lib command.tcl]

# single-tone describing function of y = k1 x + k3 x^3 + k5 x^5 at incident amplitude a:
#   amplitude / a = k1 + (3/4) k3 a^2 + (5/8) k5 a^4
# k5 is fitted only so that the strongest points of the sweep do not bend k3; the model keeps k1 and k3

proc solve_linear {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular fit: the sweep does not fix every coefficient"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# points: list of {incident_amplitude output_amplitude}; returns a dict with k1, k3, k5
proc fit_cubic {points} {
    if {[llength $points] < 4} {
        error "fit_cubic needs at least 4 sweep points, got [llength $points]"
    }
    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    foreach point $points {
        if {[llength $point] != 2} {
            error "sweep point '$point' is not an amplitude pair"
        }
        lassign $point input output
        if {![string is double -strict $input] || ![string is double -strict $output]} {
            error "sweep point '$point' is not numeric"
        }
        if {$input <= 0 || $output <= 0} {
            error "sweep point '$point' has an amplitude that is not positive"
        }
        set square [expr {$input * $input}]
        set basis [list 1.0 $square [expr {$square * $square}]]
        set ratio [expr {$output / $input}]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $ratio}]
        }
    }
    lassign [solve_linear $normal $right] c0 c2 c4
    return [dict create k1 $c0 k3 [expr {4.0 * $c2 / 3.0}] k5 [expr {8.0 * $c4 / 5.0}]]
}

# the points of a sweep within a fraction of compression (or expansion) of its weakest point,
# so that the fit stays where a fifth-order polynomial holds
proc weak_points {points limit} {
    set sorted [lsort -real -index 0 $points]
    lassign [lindex $sorted 0] input output
    if {$input <= 0 || $output <= 0} {
        error "the weakest sweep point '[lindex $sorted 0]' has an amplitude that is not positive"
    }
    set reference [expr {$output / $input}]
    set kept {}
    foreach point $sorted {
        lassign $point input output
        if {abs($output / $input / $reference - 1.0) <= $limit} {
            lappend kept $point
        }
    }
    return $kept
}

# two-tone intercept of the cubic, as available power of a 50 ohm source in dBm
proc iip3_dbm {k1 k3} {
    if {$k3 == 0} {
        error "k3 is zero, so there is no intercept"
    }
    set amplitude [expr {2.0 * sqrt($k1 / (3.0 * abs($k3)))}]
    return [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
}

# the lines that the model decks echo: "small NAME VALUE..." and "sweep LEVEL INCIDENT AMPLITUDE"
proc read_ngspice_log {text} {
    set small [dict create]
    set sweep {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {Timestep too small|aborted} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^small\s+(\w+)\s*(.*)$} $line -> name values]} {
            set values [string trim $values]
            if {$values eq ""} {
                error "small $name printed no value"
            }
            foreach value $values {
                if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                    error "small $name printed '$values', not numbers"
                }
            }
            dict set small $name $values
        } elseif {[regexp {^sweep\s} $line]} {
            if {[llength $line] != 4} {
                error "sweep line '$line' does not hold a level and two amplitudes"
            }
            lassign $line - level incident amplitude
            foreach value [list $level $incident $amplitude] {
                if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                    error "sweep line '$line' is not numeric"
                }
            }
            lappend sweep [list $incident $amplitude]
        }
    }
    return [dict create small $small sweep $sweep]
}

# the model's testbench in Icarus, its parameters overridden; returns what vvp printed
proc run_testbench {root work parameters} {
    file mkdir $work
    set commands [file join $work commands.f]
    set stream [open $commands w]
    puts $stream "+timescale+1ns/1ps"
    foreach source {model/suntap_rn.sv rtl/seq.sv benches/model/model_tb.sv} {
        puts $stream [file join $root $source]
    }
    close $stream
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -Pmodel_tb.$name=$value
    }
    set program [file join $work model_tb.vvp]
    file delete $program
    if {[catch {exec iverilog -g2012 {*}$overrides -c $commands -o $program > [file join $work iverilog.log] 2>@1}]} {
        error "iverilog failed, see [file join $work iverilog.log]"
    }
    if {[catch {exec timeout 300 vvp -n $program > [file join $work vvp.log] 2>@1}]} {
        error "vvp failed or timed out, see [file join $work vvp.log]"
    }
    set stream [open [file join $work vvp.log]]
    set text [read $stream]
    close $stream
    return $text
}

# two tones into the mixer load, and a probe tone into both loads
proc run_model {root work parameters} {
    return [printed_figures [run_testbench $root $work $parameters] {iip3_dbm vip3_dbm gain_db s21_db}]
}

# the same, then the model's compression and two-tone products from -40 to 0 dBm
proc run_linearity {root work parameters} {
    set text [run_testbench $root $work [dict merge $parameters {SWEEP 1}]]
    if {![regexp -line {^p1db_dbm = (\S+)$} $text -> p1db] || ![string is double -strict $p1db]} {
        error "the model testbench printed no P1dB"
    }
    return $text
}
