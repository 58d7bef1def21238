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

# guard ring in tap diffusion, contacted all along and strapped in m1
proc guard_ring {x0 y0 x1 y1} {
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        rect psubdiff [expr {$a0 - 0.085}] [expr {$b0 - 0.085}] [expr {$a1 + 0.085}] [expr {$b1 + 0.085}]
    }

    # bottom and top sides, corners included
    foreach y [list $y0 $y1] {
        rect metal1 [expr {$x0 - 0.16}] [expr {$y - 0.115}] [expr {$x1 + 0.16}] [expr {$y + 0.115}]
        rect locali [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
        rect psubdiffcont [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
        rect viali [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    }

    # left and right sides, clear of the corners' contacts
    foreach x [list $x0 $x1] {
        rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.115}] [expr {$x + 0.16}] [expr {$y1 + 0.115}]
        rect locali [expr {$x - 0.085}] [expr {$y0 + 0.27}] [expr {$x + 0.085}] [expr {$y1 - 0.27}]
        rect psubdiffcont [expr {$x - 0.085}] [expr {$y0 + 0.35}] [expr {$x + 0.085}] [expr {$y1 - 0.35}]
        rect viali [expr {$x - 0.085}] [expr {$y0 + 0.35}] [expr {$x + 0.085}] [expr {$y1 - 0.35}]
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

# vias at (x, y) on 0.5 um pads of the metals they join
proc stack {x y vias} {
    set size [dict create via1 0.13 via2 0.14 via3 0.16]
    set pads [dict create via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}]
    foreach via $vias {
        foreach layer [dict get $pads $via] {
            rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        set d [dict get $size $via]
        rect $via [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
    }
}

# m1 from a finger's gate contact to the guard ring's side at ring, in y
proc head_to_ring {x yhead ring} {
    rect metal1 [expr {$x - 0.145}] [expr {min($yhead, $ring)}] [expr {$x + 0.145}] [expr {max($yhead, $ring)}]
}

# m1 from the gate contact of the finger at x over to the stripe at xs, with a via1 there
proc head_to_via {x xs y0 y1} {
    rect metal1 [expr {min($x - 0.145, $xs - 0.13)}] $y0 [expr {max($x + 0.145, $xs + 0.13)}] $y1
    rect metal2 [expr {$xs - 0.15}] $y0 [expr {$xs + 0.15}] $y1
    rect via1 [expr {$xs - 0.13}] [expr {$y0 + 0.03}] [expr {$xs + 0.13}] [expr {$y1 - 0.03}]
}

# one diffusion of 128 fingers of width w, 0.48 um apart, centred on (0, yc): the main device in fingers 4 to
# 123, its replica in 1, 2, 125 and 126, dummies in 0, 3, 124 and 127
# The main gate is an m1 plate on the source side and a narrow bar on the drain side, joined by m3 straps at
# the stripes listed. Sources leave down to ybottom and drains up to ytop in m2, each stripe taken to m2 on its
# own half of the finger so that drain and source m2 never run side by side.
# kind input: replica gate (vbg) down in m2 at stripes 2 and 126, nrep up, the rest of both ends on vss
# kind cascode: replica gate (vcas) up to m3 at stripes 2 and 126, vbg up, nrep down
# returns the ring half width, ring bottom and ring top
proc finger_array {name kind w yc ybottom ytop straps} {
    set nf 128
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l 0.15 nf $nf guard 0]
    place $cell $name 0 $yc

    set h [expr {$w / 2.0}]
    set band 1.0
    set half [expr {$nf / 2 * 0.48}]
    set plate [expr {$h + 0.16 + $band}]
    set top [expr {$h + 0.6}]
    set ring [expr {$half + 1.0}]
    set ring0 [expr {$yc - $plate - 0.6}]
    set ring1 [expr {$yc + $top + 0.6}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs($i) [expr {-$half + $i * 0.48}]
        set xf($i) [expr {$xs($i) + 0.24}]
    }

    # The generator contacts even fingers below and odd ones above. A poly bar across each end of a group
    # joins its fingers, and inside the main device every finger's other end gets a contact too. A bar ends
    # at the edge of a finger that has no contact there, which keeps it 0.24 um from the next group's contact.
    foreach group {{1 2} {4 123} {125 126}} {
        lassign $group a b
        foreach s {1 -1} {
            set contact [expr {$s > 0 ? 1 : 0}]
            set left [expr {$xf($a) - ($a % 2 == $contact ? 0.165 : 0.075)}]
            set right [expr {$xf($b) + ($b % 2 == $contact ? 0.165 : 0.075)}]
            rect poly $left [expr {$yc + $s * ($h + 0.11)}] $right [expr {$yc + $s * ($h + 0.44)}]
            if {$b - $a < 2} {
                continue
            }
            set y0 [expr {$yc + $s * ($h + 0.19)}]
            set y1 [expr {$yc + $s * ($h + 0.36)}]
            set first [expr {$a % 2 == $contact ? $a : $a + 1}]
            set last [expr {$b % 2 == $contact ? $b : $b - 1}]
            rect locali [expr {$xf($first) - 0.165}] $y0 [expr {$xf($last) + 0.165}] $y1
            for {set j [expr {$a + 1}]} {$j < $b} {incr j} {
                if {$j % 2 != $contact} {
                    rect polycont [expr {$xf($j) - 0.085}] $y0 [expr {$xf($j) + 0.085}] $y1
                    rect viali [expr {$xf($j) - 0.085}] $y0 [expr {$xf($j) + 0.085}] $y1
                }
            }
        }
    }

    # main gate in m1
    set x0 [expr {$xf(4) - 0.165}]
    set x1 [expr {$xf(123) + 0.165}]
    rect metal1 $x0 [expr {$yc - $plate}] $x1 [expr {$yc - $h - 0.16}]
    rect metal1 $x0 [expr {$yc + $h + 0.16}] $x1 [expr {$yc + $top}]

    # straps from the bar down to the plate, each landing between two source stripes
    set ybar [expr {$yc + $h + 0.38}]
    set yplate [expr {$yc - $plate + 0.5}]
    foreach i $straps {
        set x $xs($i)
        gate_via $x $ybar
        gate_via [expr {$x + 0.48}] $yplate [expr {$band - 0.2}]
        rect metal3 [expr {$x - 0.2}] [expr {$yplate - 0.2}] [expr {$x + 0.2}] [expr {$ybar + 0.2}]
        rect metal3 [expr {$x - 0.2}] [expr {$yplate - $band / 2.0 + 0.1}] [expr {$x + 0.68}] [expr {$yplate + $band / 2.0 - 0.1}]
    }

    # guard ring 1 um outside the outer stripes, strapped to m2 on both sides
    guard_ring -$ring $ring0 $ring $ring1
    foreach s {1 -1} {
        rect via1 [expr {$s * $ring - 0.13}] [expr {$yc - 1.6}] [expr {$s * $ring + 0.13}] [expr {$ring1 - 0.5}]
    }

    # stripes of the main device, then the replicas' stripes, which stop just outside the ring
    # roles: down or up to the straps, short down or short up, or none (a stripe on vss in m1)
    for {set i 4} {$i <= 124} {incr i} {
        set role($i) [expr {$i % 2 == 0 ? "down" : "up"}]
    }
    if {$kind eq "input"} {
        set ends {0 none 1 none 2 short_up 3 none 125 none 126 short_up 127 none 128 none}
    } else {
        set ends {0 none 1 short_up 2 short_down 3 short_up 125 short_up 126 short_down 127 short_up 128 none}
    }
    array set role $ends
    for {set i 0} {$i <= $nf} {incr i} {
        if {$role($i) eq "none"} {
            continue
        }
        set x $xs($i)
        set s [expr {$role($i) in {down short_down} ? -1 : 1}]
        rect metal1 [expr {$x - 0.13}] $yc [expr {$x + 0.13}] [expr {$yc + $s * ($h - 0.08)}]
        rect via1 [expr {$x - 0.13}] [expr {$yc + $s * 0.04}] [expr {$x + 0.13}] [expr {$yc + $s * ($h - 0.12)}]
        if {$s < 0} {
            rect metal2 [expr {$x - 0.15}] [expr {$ring0 - 0.3}] [expr {$x + 0.15}] $yc
        } else {
            rect metal2 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] [expr {$ring1 + 0.3}]
        }
        if {$role($i) eq "down"} {
            rect metal2 [expr {$x - 0.33}] $ybottom [expr {$x + 0.33}] [expr {$ring0 - 0.3}]
        } elseif {$role($i) eq "up"} {
            rect metal2 [expr {$x - 0.33}] [expr {$ring1 + 0.3}] [expr {$x + 0.33}] $ytop
        }
    }

    # replica gates and dummies at both ends, the contacts being where the generator put them
    # a replica finger's contact left without metal gets more m1, for the minimum area
    set below0 [expr {$yc - $h - 0.16}]
    set below1 [expr {$yc - $h - 0.48}]
    set above0 [expr {$yc + $h + 0.16}]
    set above1 [expr {$yc + $h + 0.48}]
    foreach j [expr {$kind eq "input" ? {1 125} : {2 126}}] {
        if {$j % 2 == 1} {
            rect metal1 [expr {$xf($j) - 0.145}] $above0 [expr {$xf($j) + 0.145}] $above1
        } else {
            rect metal1 [expr {$xf($j) - 0.145}] $below1 [expr {$xf($j) + 0.145}] $below0
        }
    }
    if {$kind eq "input"} {
        # dummies 0 and 127 with both their stripes, the vss stripes 3 and 125 with dummies 3 and 124
        rect metal1 [expr {$xs(0) - 0.115}] [expr {$ring0 - 0.115}] [expr {$xs(1) + 0.115}] [expr {$yc - $h}]
        rect metal1 [expr {$xs(127) - 0.115}] [expr {$yc + $h}] [expr {$xs(128) + 0.115}] [expr {$ring1 + 0.115}]
        rect metal1 [expr {$xs(3) - 0.115}] [expr {$yc + $h}] [expr {$xs(3) + 0.115}] $above0
        head_to_ring $xf(3) $above0 [expr {$ring1 + 0.115}]
        rect metal1 [expr {$xs(3) - 0.115}] $above0 $xf(3) [expr {$above0 + 0.23}]
        rect metal1 [expr {$xs(125) - 0.115}] $below0 [expr {$xs(125) + 0.115}] [expr {$yc - $h}]
        head_to_ring $xf(124) $below0 [expr {$ring0 - 0.115}]
        rect metal1 $xf(124) [expr {$below0 - 0.23}] [expr {$xs(125) + 0.115}] $below0

        # replica gate down from fingers 2 and 126
        foreach j {2 126} {
            head_to_via $xf($j) $xs($j) $below1 $below0
            rect metal2 [expr {$xs($j) - 0.15}] [expr {$ring0 - 0.3}] [expr {$xs($j) + 0.15}] $below0
        }
    } else {
        # dummies 0 and 127 to their vss stripes, dummies 3 and 124 straight to the ring
        rect metal1 [expr {$xs(0) - 0.115}] $below0 [expr {$xs(0) + 0.115}] [expr {$yc - $h}]
        rect metal1 [expr {$xs(0) - 0.115}] [expr {$ring0 - 0.115}] [expr {$xf(0) + 0.145}] $below0
        rect metal1 [expr {$xs(128) - 0.115}] [expr {$yc + $h}] [expr {$xs(128) + 0.115}] $above0
        rect metal1 [expr {$xf(127) - 0.145}] $above0 [expr {$xs(128) + 0.115}] [expr {$ring1 + 0.115}]
        head_to_ring $xf(3) $above0 [expr {$ring1 + 0.115}]
        head_to_ring $xf(124) $below0 [expr {$ring0 - 0.115}]

        # replica gate up to m3 from fingers 1 and 125
        foreach j {1 125} {
            set x $xs([expr {$j + 1}])
            set y [expr {($above0 + $above1) / 2.0}]
            head_to_via $xf($j) $x $above0 $above1
            gate_via $x $y
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.5}]
        }
    }
    return [list $ring $ring0 $ring1]
}

if {[catch {
    # start from an empty cell, not from the last run's
    file delete -force lna_core.mag
    load lna_core
    box 0 0 0 0

    # m1 (120 fingers of 4 um) below, m2 (120 fingers of 8 um) above, casn between them
    # each strap is 4 um of m2 and m3, casn and rfout narrower to clear the replicas' stacks and stripes
    set lsrc0 -8.2
    set casn0 4.0
    set y2 14.3
    set m2_straps {}
    for {set i 8} {$i < 124} {incr i 8} {
        lappend m2_straps $i
    }
    set out0 20.4
    set m1 [finger_array xm1 input 4 0 [expr {$lsrc0 + 4.0}] $casn0 {16 40 64 88 112}]
    set m2 [finger_array xm2 cascode 8 $y2 [expr {$casn0 + 4.0}] $out0 $m2_straps]
    lassign $m1 ring m1_ring0 m1_ring1
    lassign $m2 ring m2_ring0 m2_ring1

    strap -29.15 $lsrc0 29.15 [expr {$lsrc0 + 4.0}]
    strap -29.0 $casn0 29.0 [expr {$casn0 + 4.0}]
    strap -28.83 $out0 28.83 [expr {$out0 + 4.0}]

    # replica stack: nrep straight up from the m1 replica to the m2 replica on each side, the two sides
    # joined in m4 across the casn strap
    set ynrep [expr {$casn0 + 2.0}]
    foreach x {-29.76 29.76} {
        rect metal2 [expr {$x - 0.15}] [expr {$m1_ring1 + 0.3}] [expr {$x + 0.15}] [expr {$m2_ring0 - 0.3}]
        stack $x $ynrep {via2 via3}
    }
    rect metal4 -29.96 [expr {$ynrep - 0.25}] 29.96 [expr {$ynrep + 0.25}]

    # vbg: the m1 replica's gates down in m2 to an m4 bus under the lsrc strap, the m2 replica's drains
    # up to an m2 bar over the ring, and an m4 line on each side over the vss rail joining them
    set ybus [expr {$lsrc0 - 1.0}]
    set xline 33.5
    set ybar [expr {$m2_ring1 + 0.5}]
    foreach s {1 -1} {
        set x [expr {$s * 29.76}]
        rect metal2 [expr {$x - 0.15}] $ybus [expr {$x + 0.15}] [expr {$m1_ring0 - 0.3}]
        stack $x $ybus {via2 via3}
        rect metal2 [expr {min($s * 29.13, $s * $xline)}] [expr {$ybar - 0.2}] \
            [expr {max($s * 29.13, $s * $xline)}] [expr {$ybar + 0.2}]
        stack [expr {$s * $xline}] $ybar {via2 via3}
    }
    rect metal4 [expr {-$xline - 0.3}] [expr {$ybus - 0.3}] [expr {$xline + 0.3}] [expr {$ybus + 0.3}]
    rect metal4 [expr {$xline - 0.3}] [expr {$ybus - 0.3}] [expr {$xline + 0.3}] [expr {$ybar + 0.3}]

    # gate bias resistor from vbg to the m1 gate plate, outside the left vss rail, its vbg end joined to
    # the left m4 line and its other end to the first m1 strap in m3
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        w 0.69 l 41 guard 0]
    set yr 18.84
    set xr -36.5
    place $cell xrbias $xr $yr
    set ytop [expr {$yr + 21.5}]
    rect metal4 [expr {-$xline - 0.3}] [expr {$ybus - 0.3}] [expr {-$xline + 0.3}] [expr {$ytop + 0.3}]
    rect metal4 [expr {$xr - 0.3}] [expr {$ytop - 0.3}] [expr {-$xline + 0.3}] [expr {$ytop + 0.3}]
    rect metal1 [expr {$xr - 0.295}] -3.06 [expr {$xr + 1.0}] -2.26
    stack $xr $ytop {via1 via2 via3}
    stack [expr {$xr + 0.75}] -2.66 {via1 via2}
    rect metal3 [expr {$xr + 0.55}] -2.86 -22.8 -2.46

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
    rect metal4 -30.0 [expr {$y2 - 5.0}] 30.0 [expr {$y2 + 4.8}]
    foreach column {-12.26 10.8} {
        set x [expr {$xm + $column}]
        rect metal4 [expr {$x - 3.0}] [expr {$y2 + 4.8}] [expr {$x + 3.0}] [expr {$ym - 22.0}]
        rect metal4 [expr {$x - 0.26}] [expr {$ym - 22.3}] [expr {$x + 0.26}] [expr {$ym - 21.6}]
    }
    foreach i $m2_straps {
        set x [expr {-30.72 + $i * 0.48}]
        for {set y [expr {$y2 - 3.5}]} {$y < $y2 + 4.0} {set y [expr {$y + 1.0}]} {
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
    foreach x {-29.76 29.76} {
        set y [expr {$y2 + 4.32}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    # vdd from the bottom plates over to the load resistor
    rect metal3 [expr {$xm + 22.0}] [expr {$yt - 0.3}] 26.98 [expr {$yt + 1.3}]

    # vss rails on both sides, fed from the guard rings
    foreach side {1 -1} {
        set x0 [expr {$side * ($ring + 0.8)}]
        set x1 [expr {$side * ($ring + 2.8)}]
        rect metal2 $x0 -1.6 $x1 [expr {$m2_ring1 - 0.5}]
        rect metal2 [expr {$side * ($ring - 0.13)}] -1.6 $x0 [expr {$m1_ring1 - 0.5}]
        rect metal2 [expr {$side * ($ring - 0.13)}] [expr {$y2 - 1.6}] $x0 [expr {$m2_ring1 - 0.5}]
    }

    # ports in the schematic's order, and casn for the self-test probe
    pin rfin 1 metal1 -1.0 -3.16 1.0 -2.16
    pin lsrc 2 metal2 -1.0 [expr {$lsrc0 + 1.0}] 1.0 [expr {$lsrc0 + 3.0}]
    pin rfout 3 metal2 -1.0 [expr {$out0 + 1.0}] 1.0 [expr {$out0 + 3.0}]
    pin vbg 4 metal1 [expr {$xr - 0.295}] [expr {$yr + 20.7}] [expr {$xr + 0.295}] [expr {$yr + 22.3}]
    pin vcas 5 metal4 26.0 [expr {$y2 + 2.0}] 28.0 [expr {$y2 + 4.0}]
    pin vdd 6 metal3 [expr {$xm + 22.5}] [expr {$yt - 0.3}] 14.0 [expr {$yt + 1.3}]
    pin vss 7 metal2 [expr {$ring + 0.8}] 4.0 [expr {$ring + 2.8}] 6.0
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
