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

# via stack from m1 to m4
proc stack {x0 y0 x1 y1} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer $x0 $y0 $x1 $y1
    }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    }
}

# Finger array of nf fingers of width w, 0.48 um apart, centred on (xc, yc), in the generator's guard ring.
# Poly bars join all finger ends and carry a contact at every finger end, so each gate is contacted at both
# ends. The m1 gate bars inside the ring cross it at a few gaps in the ring's own m1, into a wide band on the
# source side and a narrow bar on the drain side, which the sides of an m1 loop join.
# Even stripes (sources) leave downwards to ybottom and odd stripes (drains) upwards to ytop, in m2, each
# taken up to m2 on its own half of the finger, so that drain and source m2 never run side by side.
# Returns the half width of the guard ring.
proc finger_array {name nf w xc yc ybottom ytop crossings} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l 0.15 nf $nf viagl 100 viagr 100]
    place $cell $name $xc $yc

    set h [expr {$w / 2.0}]
    set half [expr {$nf / 2 * 0.48}]
    set ring [expr {$half + 0.655}]
    set bar [expr {$half - 0.24 + 0.165}]
    set loop [expr {$ring + 1.195}]
    set gaps {}
    for {set k 0} {$k < $crossings} {incr k} {
        lappend gaps [expr {$xc - $half + ($k + 0.5) * 2 * $half / $crossings}]
    }

    # poly bars and their contacts; the generator contacts even fingers below and odd ones above
    foreach side {1 -1} {
        rect poly [expr {$xc - $bar}] [expr {$yc + $side * ($h + 0.11)}] \
            [expr {$xc + $bar}] [expr {$yc + $side * ($h + 0.44)}]
        rect locali [expr {$xc - $bar - 0.03}] [expr {$yc + $side * ($h + 0.19)}] \
            [expr {$xc + $bar + 0.03}] [expr {$yc + $side * ($h + 0.36)}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$xc - $half + ($j + 0.5) * 0.48}]
        set side [expr {$j % 2 == 0 ? 1 : -1}]
        set y0 [expr {$yc + $side * ($h + 0.19)}]
        set y1 [expr {$yc + $side * ($h + 0.36)}]
        rect polycont [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        rect viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    }

    # guard ring strapped in m1 all round, with gaps where the gate crosses it
    foreach side {1 -1} {
        set x0 [expr {$xc - $ring - 0.03}]
        foreach gap [concat $gaps [expr {$xc + $ring + 0.43}]] {
            set x1 [expr {$gap - 0.4}]
            rect metal1 $x0 [expr {$yc + $side * ($h + 0.67)}] $x1 [expr {$yc + $side * ($h + 0.9)}]
            rect viali [expr {max($x0 + 0.06, $xc - $ring + 0.5)}] [expr {$yc + $side * ($h + 0.7)}] \
                [expr {min($x1 - 0.06, $xc + $ring - 0.5)}] [expr {$yc + $side * ($h + 0.87)}]
            set x0 [expr {$gap + 0.4}]
        }
    }
    foreach side {1 -1} {
        set x0 [expr {$xc + $side * ($ring - 0.26)}]
        set x1 [expr {$xc + $side * ($ring + 0.03)}]
        rect metal1 $x0 [expr {$yc - $h - 0.76}] $x1 [expr {$yc + $h + 0.76}]
        set x0 [expr {$xc + $side * ($ring - 0.245)}]
        set x1 [expr {$xc + $side * ($ring + 0.015)}]
        rect via1 $x0 [expr {$yc - 1.35}] $x1 [expr {$yc + 1.35}]
    }

    # gate: bars inside the ring, links through its gaps, band and bar outside, loop sides
    foreach side {1 -1} {
        rect metal1 [expr {$xc - $ring + 0.42}] [expr {$yc + $side * ($h + 0.16)}] \
            [expr {$xc + $ring - 0.42}] [expr {$yc + $side * ($h + 0.48)}]
        foreach gap $gaps {
            rect metal1 [expr {$gap - 0.25}] [expr {$yc + $side * ($h + 0.16)}] \
                [expr {$gap + 0.25}] [expr {$yc + $side * ($h + 1.06)}]
        }
    }
    rect metal1 [expr {$xc - $loop}] [expr {$yc - $h - 2.56}] [expr {$xc + $loop}] [expr {$yc - $h - 1.06}]
    rect metal1 [expr {$xc - $loop}] [expr {$yc + $h + 1.06}] [expr {$xc + $loop}] [expr {$yc + $h + 1.4}]
    foreach side {1 -1} {
        rect metal1 [expr {$xc + $side * ($ring + 0.195)}] [expr {$yc - $h - 2.56}] \
            [expr {$xc + $side * $loop}] [expr {$yc + $h + 1.4}]
    }

    # source and drain stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc - $half + $i * 0.48}]
        set side [expr {$i % 2 == 0 ? -1 : 1}]
        rect metal1 [expr {$x - 0.13}] $yc [expr {$x + 0.13}] [expr {$yc + $side * ($h - 0.08)}]
        rect via1 [expr {$x - 0.13}] [expr {$yc + $side * 0.04}] [expr {$x + 0.13}] [expr {$yc + $side * ($h - 0.12)}]
        if {$side < 0} {
            rect metal2 [expr {$x - 0.15}] [expr {$yc - $h - 0.1}] [expr {$x + 0.15}] $yc
            rect metal2 [expr {$x - 0.33}] $ybottom [expr {$x + 0.33}] [expr {$yc - $h - 0.1}]
        } else {
            rect metal2 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] [expr {$yc + $h + 1.5}]
            rect metal2 [expr {$x - 0.33}] [expr {$yc + $h + 1.5}] [expr {$x + 0.33}] $ytop
        }
    }
    return $ring
}

if {[catch {
    # start from an empty cell, not from the last run's
    file delete -force lna_core.mag
    load lna_core
    box 0 0 0 0

    # m1 (120 fingers of 4 um) below, m2 (60 fingers of 16 um) above, casn between them
    # each strap is 4 um of m2 and m3
    set h1 2.0
    set h2 8.0
    set lsrc0 [expr {-$h1 - 6.86}]
    set casn0 [expr {$h1 + 1.7}]
    set y2 [expr {$casn0 + 4.2 + $h2 + 2.56}]
    set out0 [expr {$y2 + $h2 + 1.7}]
    set ring1 [finger_array xm1 120 4 0 0 [expr {$lsrc0 + 4.0}] $casn0 8]
    set ring2 [finger_array xm2 60 16 0 $y2 [expr {$casn0 + 4.0}] $out0 4]

    strap -29.15 $lsrc0 29.15 [expr {$lsrc0 + 4.0}]
    strap -29.15 $casn0 29.15 [expr {$casn0 + 4.0}]
    strap -14.75 $out0 27.0 [expr {$out0 + 4.0}]

    # gate bias resistor from vbg to the m1 gate band, outside the left vss rail
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        w 0.69 l 41 guard 0]
    set yr [expr {-$h1 - 1.81 + 21.5}]
    place $cell xrbias -35.5 $yr
    rect metal1 -35.795 [expr {-$h1 - 2.56}] [expr {-$ring1 - 0.195}] [expr {-$h1 - 1.06}]

    # load resistor from the rfout strap up to vdd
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
    # the bottom plates are joined in m3 and keep 1.2 um from the rfout strap's m3,
    # and the top plates' m4 columns are joined by a bar 0.3 um beyond the bottom plates' m4
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 20 l 20 nx 2 ny 2]
    set xm -8.5
    set ym [expr {$out0 + 4.0 + 1.57 + 21.6}]
    place $cell xcvcas $xm $ym
    rect metal3 [expr {$xm - 0.6}] [expr {$ym - 21.0}] [expr {$xm + 0.6}] [expr {$ym + 21.0}]
    rect metal3 [expr {$xm - 22.46}] [expr {$ym - 0.6}] [expr {$xm + 22.46}] [expr {$ym + 0.6}]
    foreach column {-12.26 10.8} {
        rect metal4 [expr {$xm + $column - 0.26}] [expr {$ym + 21.6}] [expr {$xm + $column + 0.26}] [expr {$ym + 22.5}]
    }
    set xv [expr {$ring2 + 0.195}]
    rect metal4 [expr {$xm - 12.52}] [expr {$ym + 21.9}] [expr {$xv + 1.0}] [expr {$ym + 22.5}]

    # vdd from the bottom plates over to the load resistor
    rect metal3 [expr {$xm + 22.0}] [expr {$yt - 0.3}] 26.98 [expr {$yt + 1.3}]

    # vcas from the m2 gate loop up to the top plates' bar
    rect metal1 $xv [expr {$y2 + $h2 + 1.4}] [expr {$xv + 1.0}] [expr {$ym + 22.5}]
    stack $xv [expr {$ym + 21.5}] [expr {$xv + 1.0}] [expr {$ym + 22.5}]

    # vss rails on both sides, fed from the guard rings
    foreach side {1 -1} {
        set x0 [expr {$side * ($ring1 + 1.8)}]
        set x1 [expr {$side * ($ring1 + 3.8)}]
        rect metal2 $x0 -2.0 $x1 [expr {$y2 + 1.6}]
        rect metal2 [expr {$side * ($ring1 - 0.245)}] -1.4 $x0 1.4
        rect metal2 [expr {$side * ($ring2 - 0.245)}] [expr {$y2 - 1.4}] $x0 [expr {$y2 + 1.4}]
    }

    # ports in the schematic's order, and casn for the self-test probe
    pin rfin 1 metal1 -1.0 [expr {-$h1 - 2.56}] 1.0 [expr {-$h1 - 1.06}]
    pin lsrc 2 metal2 -1.0 [expr {$lsrc0 + 1.0}] 1.0 [expr {$lsrc0 + 3.0}]
    pin rfout 3 metal2 -1.0 [expr {$out0 + 1.0}] 1.0 [expr {$out0 + 3.0}]
    pin vbg 4 metal1 -35.795 [expr {$yr + 20.7}] -35.205 [expr {$yr + 22.3}]
    pin vcas 5 metal1 $xv [expr {$y2 + $h2 + 3.0}] [expr {$xv + 1.0}] [expr {$y2 + $h2 + 5.0}]
    pin vdd 6 metal3 [expr {$xm + 22.5}] [expr {$yt - 0.3}] 16.5 [expr {$yt + 1.3}]
    pin vss 7 metal2 [expr {$ring1 + 1.8}] 4.0 [expr {$ring1 + 3.8}] 6.0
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
