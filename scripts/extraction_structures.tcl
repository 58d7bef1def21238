# structures with known answers, and the drawn core, extracted as signoff extracts a block with parasitics c or rc
# magic batch, run in the output folder with MODE set to c or rc and LAYOUT to the folder of the drawn cells
# c and rc run in separate magic processes, because an rc extraction after a c one in the same process read
# 7 fF more on casn than a fresh one

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc pin {name index layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

# nfet of 1 um at x with its gate taken in li to an m1 pad at the edge y of a line, below it (side 1) or above
proc load_fet {x y side index} {
    set edge [expr {$side > 0 ? $y : $y + 1}]
    foreach {layer x0 dy0 x1 dy1} {
        ndiff -0.5 -3 0.65 -2
        poly 0 -3.13 0.15 -1.4
        poly -0.1 -1.4 0.25 -1.0
        pc -0.085 -1.285 0.085 -1.115
        li -0.1 -1.4 0.25 0.5
        mcon -0.01 0.2 0.16 0.37
        metal1 -0.2 0 0.35 1
    } {
        rect $layer [expr {$x + $x0}] [expr {$edge + $side * $dy0}] [expr {$x + $x1}] [expr {$edge + $side * $dy1}]
    }
    set ylabel [expr {$edge - $side * 2.75}]
    pin s$index [expr {$index + 1}] ndiff [expr {$x - 0.45}] [expr {$ylabel - 0.05}] [expr {$x - 0.35}] [expr {$ylabel + 0.05}]
    pin d$index [expr {$index + 2}] ndiff [expr {$x + 0.5}] [expr {$ylabel - 0.05}] [expr {$x + 0.6}] [expr {$ylabel + 0.05}]
}

# line of 1 um over field, its port at the near end, optionally a load at the far end so that rc splits it
proc line {cell layer length {loaded 1}} {
    load $cell
    rect $layer 0 0 $length 1
    if {$loaded} {
        set x [expr {$length - 0.5}]
        load_fet $x 0 1 1
        if {$layer eq "metal3"} {
            rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.35}] 1
            rect via1 [expr {$x - 0.06}] 0.37 [expr {$x + 0.2}] 0.63
            rect via2 [expr {$x - 0.07}] 0.36 [expr {$x + 0.21}] 0.64
        }
    }
    pin a 1 $layer 0 0 0.2 1
}

# two m1 lines 0.5 um apart, each loaded, so that the first couples to a net of its own
proc pair {cell length} {
    line $cell metal1 $length
    rect metal1 0 1.5 $length 2.5
    load_fet [expr {$length - 0.5}] 1.5 -1 4
    pin n 7 metal1 0 1.5 0.2 2.5
}

# one finger of 0.15 um, its gate contacted below, or at both ends and joined in m1, with the port on the m1
proc finger {cell width ends} {
    load $cell
    rect ndiff -0.6 0 0.75 $width
    set top [expr {$ends == 2 ? $width + 1.2 : $width + 0.13}]
    rect poly 0 -1.2 0.15 $top
    set pads [list -1.4]
    if {$ends == 2} {
        lappend pads [expr {$width + 1.0}]
    }
    foreach y0 $pads {
        rect poly -0.1 $y0 0.25 [expr {$y0 + 0.4}]
        rect pc -0.085 [expr {$y0 + 0.115}] 0.085 [expr {$y0 + 0.285}]
        rect li -0.1 $y0 0.25 [expr {$y0 + 0.4}]
        rect mcon -0.01 [expr {$y0 + 0.115}] 0.16 [expr {$y0 + 0.285}]
        rect metal1 -3 $y0 0.25 [expr {$y0 + 0.4}]
    }
    rect metal1 -3 -1.4 -1 [expr {[lindex $pads end] + 0.4}]
    set middle [expr {$ends == 2 ? $width / 2.0 : -1.2}]
    pin g 1 metal1 -2.9 [expr {$middle - 0.1}] -2.7 [expr {$middle + 0.1}]
    pin s 2 ndiff -0.5 0.5 -0.3 0.7
    pin d 3 ndiff 0.5 0.5 0.6 0.7
}

proc extract_netlist {cell mode} {
    load $cell
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    if {$mode eq "c"} {
        extract no resistance
        extract do aliases
        extract all
    } else {
        port makeall
        extract all
        extresist threshold 0
        extresist tolerance 1e-6
        extresist all
        ext2spice extresist on
    }
    ext2spice -o $cell.$mode.spice
}

crashbackups stop
drc off
set mode $env(MODE)
if {$mode ni {c rc}} {
    puts "MODE must be c or rc, not $mode"
    quit -noprompt
}

# capacitance: bare lines, loaded lines of two lengths, a coupled pair, the drawn core
line bare_m1 metal1 100 0
line bare_m3 metal3 100 0
foreach length {100 200} {
    line line_m1_$length metal1 $length
    line line_m3_$length metal3 $length
}
pair pair_m1 100
addpath $env(LAYOUT)
load lna_core
select top cell
expand
flatten core
set cells {bare_m1 bare_m3 line_m1_100 line_m1_200 line_m3_100 line_m3_200 pair_m1 core}

# gate resistance: fingers of 2, 4 and 8 um contacted at one end and at both
if {$mode eq "rc"} {
    foreach width {2 4 8} {
        foreach ends {1 2} {
            finger finger_${ends}_$width $width $ends
            lappend cells finger_${ends}_$width
        }
    }
}

foreach cell $cells {
    extract_netlist $cell $mode
}
puts "structures extracted: [llength $cells]"
quit -noprompt
