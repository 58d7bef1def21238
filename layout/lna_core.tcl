# lna_core in magic batch mode, written to lna_core.mag in the current folder

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# wide strap in m2 and m3
proc strap {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# guard ring in tap diffusion, contacted all along and strapped in m1, cut where a gate wire leaves
# gaps lists {side from to}, side being left, right, bottom or top
proc guard_ring {x0 y0 x1 y1 gaps} {
    rect psubdiff [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y0 + 0.085}]
    rect psubdiff [expr {$x0 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect psubdiff [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x0 + 0.085}] [expr {$y1 + 0.085}]
    rect psubdiff [expr {$x1 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    foreach side {left right bottom top} {
        switch $side {
            left   {set c $x0; set from $y0; set to $y1}
            right  {set c $x1; set from $y0; set to $y1}
            bottom {set c $y0; set from $x0; set to $x1}
            top    {set c $y1; set from $x0; set to $x1}
        }
        set cuts {}
        foreach gap $gaps {
            if {[lindex $gap 0] eq $side} {
                lappend cuts [lrange $gap 1 2]
            }
        }
        set cuts [lsort -real -index 0 $cuts]

        # m1 with its gaps
        set start [expr {$from - 0.16}]
        foreach cut [concat $cuts [list [list [expr {$to + 0.16}] 0]]] {
            set stop [lindex $cut 0]
            if {$side eq "left" || $side eq "right"} {
                rect metal1 [expr {$c - 0.16}] $start [expr {$c + 0.16}] $stop
            } else {
                rect metal1 $start [expr {$c - 0.115}] $stop [expr {$c + 0.115}]
            }
            set start [lindex $cut 1]
        }

        # contacts all along, clear of the gaps, the corners left to the bottom and top sides
        set end [expr {$side in {left right} ? 0.35 : 0.1}]
        set start [expr {$from + $end}]
        foreach cut [concat $cuts [list [list [expr {$to - $end + 0.3}] 0]]] {
            set stop [expr {[lindex $cut 0] - 0.3}]
            if {$stop - $start >= 0.17} {
                if {$side eq "left" || $side eq "right"} {
                    rect locali [expr {$c - 0.085}] [expr {$start - 0.08}] [expr {$c + 0.085}] [expr {$stop + 0.08}]
                    rect psubdiffcont [expr {$c - 0.085}] $start [expr {$c + 0.085}] $stop
                    rect viali [expr {$c - 0.085}] $start [expr {$c + 0.085}] $stop
                } else {
                    rect locali [expr {$start - 0.08}] [expr {$c - 0.085}] [expr {$stop + 0.08}] [expr {$c + 0.085}]
                    rect psubdiffcont $start [expr {$c - 0.085}] $stop [expr {$c + 0.085}]
                    rect viali $start [expr {$c - 0.085}] $stop [expr {$c + 0.085}]
                }
            }
            set start [expr {[lindex $cut 1] + 0.3}]
        }
    }
}

# via stack from m1 to m3 on a gate bar, 0.3 um wide so it fits between two stripes of m2, with cuts
# along y as far as the given height allows
proc gate_via {x y {height 0.4}} {
    set d [expr {$height / 2.0}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - $d}] [expr {$x + 0.15}] [expr {$y + $d}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $d + 0.07}] [expr {$x + 0.13}] [expr {$y + $d - 0.07}]
    rect via2 [expr {$x - 0.14}] [expr {$y - $d + 0.06}] [expr {$x + 0.14}] [expr {$y + $d - 0.06}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - $d}] [expr {$x + 0.2}] [expr {$y + $d}]
}

# finger array of nf fingers of width w, 0.48 um apart, centred on (xc, yc)
# the gate is an m1 plate on the source side and a narrow bar on the drain side, joined at both ends of the
# array inside the guard ring and by m3 straps across the array at the stripes listed in straps; sources
# leave down to ybottom and drains up to ytop in m2, each stripe taken to m2 on its own half of the finger so
# that drain and source m2 never run side by side
# returns the half width, plate depth, bar height, ring half width, ring bottom and ring top
proc finger_array {name nf w xc yc ybottom ytop band gaps straps} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l 0.15 nf $nf guard 0]
    place $cell $name $xc $yc

    set h [expr {$w / 2.0}]
    set half [expr {$nf / 2 * 0.48}]
    set plate [expr {$h + 0.16 + $band}]
    set top [expr {$h + 0.6}]
    set side [expr {$half + 1.15}]

    # the generator contacts even fingers below and odd ones above; a poly bar across each end of the
    # array and a contact at each finger's other end put every finger's both ends on metal
    set first [expr {$xc - $half + 0.24}]
    set last [expr {$xc + $half - 0.24}]
    foreach s {1 -1} {
        set y0 [expr {$yc + $s * ($h + 0.11)}]
        set y1 [expr {$yc + $s * ($h + 0.44)}]
        rect poly [expr {$first - 0.165}] $y0 [expr {$last + 0.165}] $y1
        set y0 [expr {$yc + $s * ($h + 0.19)}]
        set y1 [expr {$yc + $s * ($h + 0.36)}]
        rect locali [expr {$first - 0.165}] $y0 [expr {$last + 0.165}] $y1
    }
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$first + $j * 0.48}]
        set s [expr {$j % 2 == 0 ? 1 : -1}]
        set y0 [expr {$yc + $s * ($h + 0.19)}]
        set y1 [expr {$yc + $s * ($h + 0.36)}]
        rect polycont [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        rect viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    }

    # gate in m1
    rect metal1 [expr {$xc - $side}] [expr {$yc - $plate}] [expr {$xc + $side}] [expr {$yc - $h - 0.16}]
    rect metal1 [expr {$xc - $side}] [expr {$yc + $h + 0.16}] [expr {$xc + $side}] [expr {$yc + $top}]
    foreach s {1 -1} {
        rect metal1 [expr {$xc + $s * ($half + 0.35)}] [expr {$yc - $plate}] [expr {$xc + $s * $side}] [expr {$yc + $top}]
    }

    # straps from the bar down to the plate, each landing between two source stripes
    set ybar [expr {$yc + $h + 0.38}]
    set yplate [expr {$yc - $plate + 0.5}]
    foreach i $straps {
        set x [expr {$xc - $half + $i * 0.48}]
        gate_via $x $ybar
        gate_via [expr {$x + 0.48}] $yplate [expr {$band - 0.2}]
        rect metal3 [expr {$x - 0.2}] [expr {$yplate - 0.2}] [expr {$x + 0.2}] [expr {$ybar + 0.2}]
        rect metal3 [expr {$x - 0.2}] [expr {$yplate - $band / 2.0 + 0.1}] [expr {$x + 0.68}] [expr {$yplate + $band / 2.0 - 0.1}]
    }

    # guard ring 0.6 um outside the gate, up to m2 on both sides
    set ring [expr {$side + 0.6}]
    set ring0 [expr {-$plate - 0.6}]
    set ring1 [expr {$top + 0.6}]
    set cuts {}
    foreach gap $gaps {
        lappend cuts [list [lindex $gap 0] [expr {[lindex $gap 1] + ([lindex $gap 0] in {left right} ? $yc : $xc)}] \
            [expr {[lindex $gap 2] + ([lindex $gap 0] in {left right} ? $yc : $xc)}]]
    }
    guard_ring [expr {$xc - $ring}] [expr {$yc + $ring0}] [expr {$xc + $ring}] [expr {$yc + $ring1}] $cuts
    foreach s {1 -1} {
        rect via1 [expr {$xc + $s * $ring - 0.13}] [expr {$yc - 1.6}] [expr {$xc + $s * $ring + 0.13}] [expr {$yc + $ring1 - 0.5}]
    }

    # source and drain stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc - $half + $i * 0.48}]
        set s [expr {$i % 2 == 0 ? -1 : 1}]
        rect metal1 [expr {$x - 0.13}] $yc [expr {$x + 0.13}] [expr {$yc + $s * ($h - 0.08)}]
        rect via1 [expr {$x - 0.13}] [expr {$yc + $s * 0.04}] [expr {$x + 0.13}] [expr {$yc + $s * ($h - 0.12)}]
        if {$s < 0} {
            rect metal2 [expr {$x - 0.15}] [expr {$yc + $ring0 - 0.3}] [expr {$x + 0.15}] $yc
            rect metal2 [expr {$x - 0.33}] $ybottom [expr {$x + 0.33}] [expr {$yc + $ring0 - 0.3}]
        } else {
            rect metal2 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] [expr {$yc + $ring1 + 0.3}]
            rect metal2 [expr {$x - 0.33}] [expr {$yc + $ring1 + 0.3}] [expr {$x + 0.33}] $ytop
        }
    }
    return [list $half $plate $top $ring $ring0 $ring1]
}

if {[catch {
    # start from an empty cell, not from the last run's
    file delete -force lna_core.mag
    load lna_core
    box 0 0 0 0

    # m1 (120 fingers of 4 um) below, m2 (120 fingers of 8 um) above, casn between them
    # each strap is 4 um of m2 and m3
    set lsrc0 -8.2
    set casn0 4.0
    set y2 14.3
    set m2_straps {}
    for {set i 4} {$i < 120} {incr i 8} {
        lappend m2_straps $i
    }
    set out0 20.4
    set m1 [finger_array xm1 120 4 0 0 [expr {$lsrc0 + 4.0}] $casn0 1.0 {{left -3.2 -2.12}} {12 36 60 84 108}]
    set m2 [finger_array xm2 120 8 0 $y2 [expr {$casn0 + 4.0}] $out0 1.0 {} $m2_straps]
    set ring1 [lindex $m1 3]
    set ring2 [lindex $m2 3]

    strap -29.15 $lsrc0 29.15 [expr {$lsrc0 + 4.0}]
    strap -29.15 $casn0 29.15 [expr {$casn0 + 4.0}]
    strap -29.15 $out0 29.15 [expr {$out0 + 4.0}]

    # gate bias resistor from vbg to the m1 gate plate, outside the left vss rail
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        w 0.69 l 41 guard 0]
    set yr 18.84
    place $cell xrbias -35.5 $yr
    rect metal1 -35.795 -3.06 -29.5 -2.26

    # load resistor from the rfout strap up to vdd, its contacts against the body: the generator's default
    # leaves 2 um of poly at each end, which the extraction would add to the 136 ohm
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
        w 10 l 28 guard 0 res_to_endcont 0.2]
    set yb [expr {$out0 + 2.0}]
    set yt [expr {$yb + 28.37}]
    place $cell xrload 22.0 [expr {$yb + 14.185}]
    foreach y [list $yb $yt] {
        rect metal1 17.02 [expr {$y - 0.3}] 26.98 [expr {$y + 0.3}]
        rect via1 17.1 [expr {$y - 0.25}] 26.9 [expr {$y + 0.25}]
    }
    rect metal2 17.02 [expr {$yt - 0.3}] 26.98 [expr {$yt + 1.3}]
    rect via2 17.1 [expr {$yt + 0.2}] 26.9 [expr {$yt + 1.2}]

    # cascode gate decoupling, 2 x 2 plates of 20 um
    # the bottom plates are joined in m3 and keep 1.2 um from unrelated m3
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 20 l 20 nx 2 ny 2]
    set xm -9.5
    set ym [expr {$out0 + 4.0 + 1.57 + 21.6}]
    place $cell xcvcas $xm $ym
    rect metal3 [expr {$xm - 0.6}] [expr {$ym - 21.0}] [expr {$xm + 0.6}] [expr {$ym + 21.0}]
    rect metal3 [expr {$xm - 22.46}] [expr {$ym - 0.6}] [expr {$xm + 22.46}] [expr {$ym + 0.6}]

    # vcas in an m4 sheet over m2's straps, with one 6 um bridge over the rfout strap to each column of
    # top plates, so the sheet stays off most of rfout. The bridges stop 0.4 um short of the bottom plates'
    # m4, which ends level with the columns.
    rect metal4 -28.8 [expr {$y2 - 5.0}] 28.8 [expr {$y2 + 4.8}]
    foreach column {-12.26 10.8} {
        set x [expr {$xm + $column}]
        rect metal4 [expr {$x - 3.0}] [expr {$y2 + 4.8}] [expr {$x + 3.0}] [expr {$ym - 22.0}]
        rect metal4 [expr {$x - 0.26}] [expr {$ym - 22.3}] [expr {$x + 0.26}] [expr {$ym - 21.6}]
    }
    foreach i $m2_straps {
        set x [expr {-28.8 + $i * 0.48}]
        for {set y [expr {$y2 - 3.5}]} {$y < $y2 + 4.0} {set y [expr {$y + 1.0}]} {
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }

    # vdd from the bottom plates over to the load resistor
    rect metal3 [expr {$xm + 22.0}] [expr {$yt - 0.3}] 26.98 [expr {$yt + 1.3}]

    # vss rails on both sides, fed from the guard rings
    foreach side {1 -1} {
        set x0 [expr {$side * 31.35}]
        set x1 [expr {$side * 33.35}]
        rect metal2 $x0 -1.6 $x1 [expr {$y2 + 4.7}]
        rect metal2 [expr {$side * ($ring1 - 0.13)}] -1.6 $x0 2.7
        rect metal2 [expr {$side * ($ring2 - 0.13)}] [expr {$y2 - 1.6}] $x0 [expr {$y2 + 4.7}]
    }

    # ports in the schematic's order, and casn for the self-test probe
    pin rfin 1 metal1 -1.0 -3.16 1.0 -2.16
    pin lsrc 2 metal2 -1.0 [expr {$lsrc0 + 1.0}] 1.0 [expr {$lsrc0 + 3.0}]
    pin rfout 3 metal2 -1.0 [expr {$out0 + 1.0}] 1.0 [expr {$out0 + 3.0}]
    pin vbg 4 metal1 -35.795 [expr {$yr + 20.7}] -35.205 [expr {$yr + 22.3}]
    pin vcas 5 metal4 26.0 [expr {$y2 + 2.0}] 28.0 [expr {$y2 + 4.0}]
    pin vdd 6 metal3 [expr {$xm + 22.5}] [expr {$yt - 0.3}] 14.0 [expr {$yt + 1.3}]
    pin vss 7 metal2 31.35 4.0 33.35 6.0
    pin casn 0 metal2 -1.0 [expr {$casn0 + 1.0}] 1.0 [expr {$casn0 + 3.0}]

    select top cell
    puts "lna_core: [box values]"
    save lna_core
    cellname delete (UNNAMED)
    writeall force
} err]} {
    puts stderr "lna_core: $err"
    exit 1
}
quit -noprompt
