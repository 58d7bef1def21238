# lna_core in magic batch mode, written to lna_core.mag in the current folder

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc place {cell name x y {orient 0}} {
    if {$orient == 0} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
}

proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# finger array of nf fingers, 4 um wide and 0.48 um apart, centred on (xc, yc)
# its gate is contacted along poly bars at both finger ends and wired in an m1 loop around the guard ring
# even stripes (sources) leave downwards to ybottom and odd stripes (drains) upwards to ytop, in m2
proc finger_array {name nf xc yc ybottom ytop} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 4 l 0.15 nf $nf viagl 100 viagr 100]
    place $cell $name $xc $yc

    set ring [expr {$nf / 2 * 0.48 + 0.655}]
    set bar [expr {($nf / 2 - 0.5) * 0.48 + 0.165}]

    # gate bars, both ends
    foreach side {1 -1} {
        set y0 [expr {$yc + $side * 2.11}]
        set y1 [expr {$yc + $side * 2.44}]
        rect poly [expr {$xc - $bar}] $y0 [expr {$xc + $bar}] $y1
        set y0 [expr {$yc + $side * 2.19}]
        set y1 [expr {$yc + $side * 2.36}]
        rect locali [expr {$xc - $bar - 0.03}] $y0 [expr {$xc + $bar + 0.03}] $y1
        rect metal1 [expr {$xc - $ring + 0.42}] [expr {$yc + $side * 2.16}] \
            [expr {$xc + $ring - 0.42}] [expr {$yc + $side * 2.96}]
        rect metal1 [expr {$xc - $ring - 1.195}] [expr {$yc + $side * 2.96}] \
            [expr {$xc + $ring + 1.195}] [expr {$yc + $side * 4.46}]
    }

    # the generator contacts even fingers below and odd ones above, so add the other ends
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$xc + ($j - $nf / 2 + 0.5) * 0.48}]
        set side [expr {$j % 2 == 0 ? 1 : -1}]
        set y0 [expr {$yc + $side * 2.19}]
        set y1 [expr {$yc + $side * 2.36}]
        rect polycont [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        rect viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    }

    # gate loop sides, outside the guard ring
    foreach side {1 -1} {
        set x0 [expr {$xc + $side * ($ring + 0.195)}]
        set x1 [expr {$xc + $side * ($ring + 1.195)}]
        rect metal1 $x0 [expr {$yc - 4.46}] $x1 [expr {$yc + 4.46}]
    }

    # guard ring sides up to m2
    foreach side {1 -1} {
        set x0 [expr {$xc + $side * ($ring - 0.26)}]
        set x1 [expr {$xc + $side * ($ring + 0.03)}]
        rect metal1 $x0 [expr {$yc - 2.76}] $x1 [expr {$yc + 2.76}]
        set x0 [expr {$xc + $side * ($ring - 0.245)}]
        set x1 [expr {$xc + $side * ($ring + 0.015)}]
        rect via1 $x0 [expr {$yc - 1.35}] $x1 [expr {$yc + 1.35}]
    }

    # source and drain stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2) * 0.48}]
        rect metal1 [expr {$x - 0.13}] [expr {$yc - 1.92}] [expr {$x + 0.13}] [expr {$yc + 1.92}]
        rect via1 [expr {$x - 0.13}] [expr {$yc - 1.88}] [expr {$x + 0.13}] [expr {$yc + 1.88}]
        rect metal2 [expr {$x - 0.15}] [expr {$yc - 1.92}] [expr {$x + 0.15}] [expr {$yc + 1.92}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$x - 0.15}] [expr {$yc - 2.1}] [expr {$x + 0.15}] [expr {$yc - 1.92}]
            rect metal2 [expr {$x - 0.33}] $ybottom [expr {$x + 0.33}] [expr {$yc - 2.1}]
        } else {
            rect metal2 [expr {$x - 0.15}] [expr {$yc + 1.92}] [expr {$x + 0.15}] [expr {$yc + 2.1}]
            rect metal2 [expr {$x - 0.33}] [expr {$yc + 2.1}] [expr {$x + 0.33}] $ytop
        }
    }
    return $ring
}

# wide strap in m2 and m3
proc bus {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# via stack from m1 to m4 on a square pad
proc stack {x0 y0 x1 y1} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer $x0 $y0 $x1 $y1
    }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    }
}

if {[catch {
    # start from an empty cell, not from the last run's
    file delete -force lna_core.mag
    load lna_core
    box 0 0 0 0

    # m1 below, m2 above, casn between them
    set y1 0.0
    set y2 13.46
    finger_array xm1 120 0 $y1 -9.3 4.8
    set ring2 [finger_array xm2 240 0 $y2 8.8 18.3]

    bus -29.15 -13.3 29.15 -9.3
    bus -57.95 4.8 57.95 8.8
    bus -57.95 18.3 57.95 22.3

    # m1 gate resistance, fed along its whole width from the lower gate bar
    # res_to_endcont puts the contacts next to the body, so no unsilicided poly
    # lies in series with an 0.89 ohm resistor
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
        w 30.06 l 0.555 guard 0 res_to_endcont 0.2]
    set yg -5.2
    place $cell xrgate 0 $yg
    rect metal1 -15.01 [expr {$yg + 0.335}] 15.01 -4.46

    # rfin strip under the source stripes, from the gate resistor to the bias resistor
    rect metal1 -66.5 -8.8 15.01 [expr {$yg - 0.335}]

    # gate bias resistor, its lower contact on the rfin strip
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        w 0.69 l 41 guard 0]
    place $cell xrbias -65 14.3

    # load resistor from the rfout strap up to vdd
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
        w 10 l 28 guard 0 res_to_endcont 0.2]
    set yl 34.485
    place $cell xrload -52 $yl
    set yb [expr {$yl - 14.185}]
    rect metal1 -56.98 [expr {$yb - 0.3}] -47.02 [expr {$yb + 0.3}]
    rect via1 -56.9 [expr {$yb - 0.25}] -47.1 [expr {$yb + 0.25}]
    set yt [expr {$yl + 14.185}]
    rect metal1 -56.98 [expr {$yt - 0.3}] -47.02 [expr {$yt + 0.3}]
    rect via1 -56.9 [expr {$yt - 0.25}] -47.1 [expr {$yt + 0.25}]
    rect metal2 -56.98 [expr {$yt - 0.3}] -47.02 [expr {$yt + 1.3}]
    rect via2 -56.9 [expr {$yt + 0.2}] -47.1 [expr {$yt + 1.2}]

    # cascode gate decoupling, four 20 um plates in one column, turned to lie along the rfout strap
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 20 l 20 nx 1 ny 4]
    set xm 14.85
    set ym 34.8
    place $cell xcvcas $xm $ym 90

    # vdd strap in m3 along the bottom plates
    rect metal3 -56.98 [expr {$ym + 10.93}] [expr {$xm + 42.6}] [expr {$yt + 1.3}]

    # vcas from the m2 gate loop up to the top plates
    set xv [expr {$ring2 + 0.195}]
    # the stack keeps 1.34 um of unrelated m3 away from the plates
    rect metal1 $xv [expr {$y2 + 4.46}] [expr {$xv + 1.0}] [expr {$ym + 1.3}]
    stack [expr {$xv + 0.55}] [expr {$ym + 0.3}] [expr {$xv + 1.55}] [expr {$ym + 1.3}]
    rect metal4 [expr {$xm + 43.0}] [expr {$ym + 0.47}] [expr {$xv + 0.6}] [expr {$ym + 0.99}]

    # vss rails on both sides, fed from the guard rings
    foreach side {1 -1} {
        set x0 [expr {$side * 60.5}]
        set x1 [expr {$side * 62.5}]
        rect metal2 $x0 -2.0 $x1 15.5
        rect metal2 [expr {$side * 29.21}] -1.4 $x0 1.4
        rect metal2 [expr {$side * ($ring2 - 0.245)}] [expr {$y2 - 1.4}] $x0 [expr {$y2 + 1.4}]
    }

    # ports in the schematic's order, and casn for the self-test probe
    pin rfin 1 metal1 -1.0 -8.8 1.0 -6.8
    pin lsrc 2 metal2 -1.0 -12.3 1.0 -10.3
    pin rfout 3 metal2 -1.0 19.3 1.0 21.3
    pin vbg 4 metal1 -65.295 35.0 -64.705 36.5
    pin vcas 5 metal1 $xv 24.0 [expr {$xv + 1.0}] 26.0
    pin vdd 6 metal3 -5.0 [expr {$ym + 11.5}] 5.0 [expr {$ym + 13.5}]
    pin vss 7 metal2 60.5 5.0 62.5 7.0
    pin casn 0 metal2 -1.0 5.8 1.0 7.8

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
