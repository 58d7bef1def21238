if {[catch {

source [file join [file dirname [file normalize [info script]]] lib draw.tcl]

proc via3 {x y} {
    area [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc place {cell name x y {orient ""}} {
    load lna_bias
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# channel tracks: each net's m3 track, and the x of every via that lands on it
proc track_via {channel net x} {
    global track reach
    via2 $x [dict get $track $channel $net]
    dict lappend reach "$channel $net" $x
}

# m2 from (x, y) to the net's track
proc stub {channel net x y} {
    global track
    set ytrack [dict get $track $channel $net]
    vwire m2 $x $y $ytrack
    track_via $channel $net $x
}

# a cell left by an earlier run would be loaded and drawn over
file delete -force lna_bias.mag
load lna_bias
box values 0 0 0 0

# devices from the kit's generators
set nunit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 viagb 100]
set nstart [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 viagb 100]
set parray [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5 l 1 nf 32 viagt 100]
set pdet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 2.2 l 1 nf 1 viagt 100]
set pstart [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 8 nf 1 viagt 100]
set resistor_length [dict create rref 3.4 rc3 10 rcas 27]
set rref [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l [dict get $resistor_length rref] guard 0]
set rc3 [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l [dict get $resistor_length rc3] guard 0]
set rcas [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l [dict get $resistor_length rcas] guard 0]
set cap22 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set cap20 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
load lna_bias

# floorplan: mim row, resistor band, nmos row, nmos channel, pmos channel, pmos row
set ynmos 31.1
set ypmos [expr {$ynmos + 22.8}]
set yrail [expr {$ynmos - 2.835}]
set yvdd [expr {$ypmos + 3.375}]

set track [dict create]
set order {pbias ncas nc3 nref n2d n1d vbd vcas vbg vcn nbias st}
foreach net $order {
    dict set track n $net [expr {$ynmos + 3.4 + 0.8 * [lsearch $order $net]}]
}
set order {vbd vcas vbg vcn nbias st pbias}
foreach net $order {
    dict set track p $net [expr {$ynmos + 13.8 + 0.8 * [lsearch $order $net]}]
}
set reach [dict create]

# links between the two channels, and vss up to the start-up pfet's gate
set xlink [dict create pbias 0.4 st 1.0 nbias 1.6 vcn 2.2 vbg 2.8 vcas 3.4 vbd 4.0]
dict for {net x} $xlink {
    vwire m2 $x [dict get $track n $net] [dict get $track p $net]
    track_via n $net $x
    track_via p $net $x
}
set xvss 6.0

# nmos row: single 4 um fingers, each in its own ring, so mn1 sits in the middle of mn2
set row {
    xstart3 st vss nbias
    dummy - - -
    xmn2 n2d nref nbias
    xmn2 n2d nref nbias
    xmn1 n1d vss nbias
    xmn2 n2d nref nbias
    xmn2 n2d nref nbias
    dummy - - -
    xmc1 nbias n1d vcn
    xmc2 pbias n2d vcn
    xmc2 pbias n2d vcn
    xmc1 nbias n1d vcn
    xmc3 vcn nc3 vcn
    xmc3 vcn nc3 vcn
    xcas vcas ncas vcas
    xdetrep vbd vss vbd
    xstart1 pbias vss st
}
set x 7.8
set count 0
set groups {}
set previous ""
foreach {name drain source gate} $row {
    set alone [expr {$name in {xstart3 xdetrep xstart1}}]
    if {$count > 0} {
        set x [expr {$x + ($alone ? 3.0 : 2.1)}]
    }
    if {$name eq "xstart1"} {
        set cell $nstart
        set half 0.5
        set y [expr {$ynmos - 1.5}]
    } else {
        set cell $nunit
        set half 2.0
        set y $ynmos
    }
    place $cell ${name}_$count $x $y
    incr count

    if {$name eq "dummy"} {
        # drain, source, gate and ring tied in one piece of m1
        rect m1 [expr {$x - 0.335}] [expr {$y - 2.9}] [expr {$x + 0.335}] [expr {$y - 1.95}]
        rect m1 [expr {$x - 0.145}] [expr {$y + 2.16}] [expr {$x + 0.145}] [expr {$y + 2.48}]
        set previous ""
        continue
    }

    foreach net [list $drain $source] xs [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
        if {$net eq "vss"} {
            via1 $xs [expr {$y - $half + 0.18}]
            vwire m2 $xs [expr {$y - $half + 0.18}] $yrail
            via1 $xs $yrail
        } else {
            via1 $xs [expr {$y + $half - 0.18}]
            stub n $net $xs [expr {$y + $half - 0.18}]
        }
    }

    # cells that share a gate share its bars
    if {$gate eq $previous && !$alone} {
        lset groups end 2 $x
    } else {
        lappend groups [list $gate $x $x $y $half $alone]
    }
    set previous $gate
}
set xnmos_end [expr {$x + 0.875}]

# gate bars across both ends of every finger, tapped from a gap beside the first finger
foreach group $groups {
    lassign $group gate first last y half alone
    if {$alone} {
        set xtap [expr {$first - 1.15}]
        set left [expr {$first - 1.35}]
    } else {
        set xtap [expr {$first + 1.05}]
        set left [expr {$first - 0.9}]
    }
    set right [expr {max($last + 0.9, $xtap + 0.13)}]
    rect m1 $left [expr {$y + $half + 0.16}] $right [expr {$y + $half + 0.48}]
    rect m1 $left [expr {$y - $half - 0.48}] $right [expr {$y - $half - 0.16}]
    via1 $xtap [expr {$y + $half + 0.32}]
    stub n $gate $xtap [expr {$y + $half + 0.32}]
}

# vss rail over the bottom rings, on to the resistors' vss ends
hwire m1 $yrail 5.75 [expr {max($xnmos_end + 0.3, 59.8)}] 0.33
via1 $xvss $yrail

# pmos row: start-up pfet, the mirror array, the detector bias pfet
set xstart2 9.7
set ystart2 [expr {$ypmos + 2.29}]
place $pstart xstart2 $xstart2 $ystart2
via1 [expr {$xstart2 - 4.145}] $ystart2
stub p st [expr {$xstart2 - 4.145}] $ystart2
via1 [expr {$xstart2 + 4.145}] $ystart2
vwire m2 [expr {$xstart2 + 4.145}] $ystart2 $yvdd
via1 [expr {$xstart2 + 4.145}] $yvdd
rect m1 [expr {$xvss - 0.13}] [expr {$ystart2 - 0.735}] [expr {$xvss + 0.13}] [expr {$ystart2 - 0.415}]
via1 $xvss [expr {$ystart2 - 0.575}]
vwire m2 $xvss $yrail [expr {$ystart2 - 0.575}]

# 32 fingers of 5 um sharing one diffusion, a dummy at each end
# each drain stripe feeds two fingers, in an order symmetric about mp4's stripe:
# mp3 (vbg) 8 stripes, mp1 (nbias) 2, mp2 (pbias) 2, mp6 (vcn) 2, mp4 (vcas) 1
set xarray 36.38
set xleft [expr {$xarray - 20.64}]
place $parray xmp $xarray $ypmos
set drains {vbg nbias vbg pbias vbg vcn vbg vcas vbg vcn vbg pbias vbg nbias vbg}
for {set k 0} {$k <= 32} {incr k} {
    set xs [expr {$xleft + 1.29 * $k}]
    if {$k % 2 == 0 && $k >= 2 && $k <= 30} {
        set net [lindex $drains [expr {$k / 2 - 1}]]
        via1 $xs [expr {$ypmos - 2.32}]
        stub p $net $xs [expr {$ypmos - 2.32}]
    } else {
        via1 $xs [expr {$ypmos + 2.32}]
        vwire m2 $xs [expr {$ypmos + 2.32}] $yvdd
        via1 $xs $yvdd
    }
}
set first [expr {$xleft + 0.645 + 1.29}]
set last [expr {$xleft + 0.645 + 1.29 * 30}]
rect m1 [expr {$first - 0.48}] [expr {$ypmos + 2.705}] [expr {$last + 0.48}] [expr {$ypmos + 3.025}]
rect m1 [expr {$first - 0.48}] [expr {$ypmos - 3.025}] [expr {$last + 0.48}] [expr {$ypmos - 2.705}]
set xtap [expr {$xleft + 1.29 * 15}]
via1 $xtap [expr {$ypmos - 2.865}]
stub p pbias $xtap [expr {$ypmos - 2.865}]
foreach k {0 31} {
    set xg [expr {$xleft + 0.645 + 1.29 * $k}]
    rect m1 [expr {$xg - 0.48}] [expr {$ypmos + 2.705}] [expr {$xg + 0.48}] [expr {$ypmos + 3.445}]
}

set xmp5 59.46
set ymp5 [expr {$ypmos + 1.4}]
place $pdet xmp5 $xmp5 $ymp5
via1 [expr {$xmp5 - 0.645}] [expr {$ymp5 - 0.92}]
stub p vbd [expr {$xmp5 - 0.645}] [expr {$ymp5 - 0.92}]
via1 [expr {$xmp5 + 0.645}] [expr {$ymp5 + 0.92}]
vwire m2 [expr {$xmp5 + 0.645}] [expr {$ymp5 + 0.92}] $yvdd
via1 [expr {$xmp5 + 0.645}] $yvdd
rect m1 [expr {$xmp5 - 0.48}] [expr {$ymp5 - 1.61}] [expr {$xmp5 + 0.48}] [expr {$ymp5 - 1.305}]
via1 $xmp5 [expr {$ymp5 - 1.45}]
stub p pbias $xmp5 [expr {$ymp5 - 1.45}]

# one well and one vdd rail for the row
rect nwell [expr {$xstart2 - 4.98}] [expr {$ypmos - 3.595}] [expr {$xmp5 + 1.48}] [expr {$ypmos + 3.595}]
rect m1 [expr {$xstart2 - 4.69}] [expr {$ypmos + 3.215}] 63.2 [expr {$ypmos + 3.535}]

# resistors lie straight along x in a band under the nmos row, signal ends on the right
set xright 65.8
set resistors [list $rcas ncas 23.8 64.1 $rc3 nc3 25.2 64.7 $rref nref 26.8 65.3]
foreach {cell net y xtap} $resistors {
    set length [dict get $resistor_length [string map {n r} $net]]
    set xc [expr {$xright - $length / 2.0 - 2.05}]
    place $cell x[string map {n r} $net] $xc $y 90
    set xleft [expr {$xc - $length / 2.0 - 1.0}]
    rect m1 [expr {$xleft - 0.25}] $y [expr {$xleft + 0.25}] $yrail
    via1 $xtap $y
    stub n $net $xtap $y
}

# mim row: nbias and vbg to vss, pbias to vdd, top plates reached on m4
set mims [list $cap22 xcnbias 12.0 11.2 22 $cap20 xcvbg 36.16 11.2 20 $cap22 xcpbias 60.32 11.2 22]
foreach {cell name x y size} $mims {
    place $cell $name $x $y
}
foreach {x net ymim size} {12.0 nbias 11.2 22 35.0 vbg 11.2 20} {
    via3 $x [dict get $track n $net]
    vwire m4 $x [expr {$ymim + $size / 2.0 - 0.3}] [dict get $track n $net] 0.4
    dict lappend reach "n $net" $x
}
foreach {x ytop} {13.05 22.4 38.25 21.4} {
    vwire m3 $x [expr {$ytop - 0.1}] $yrail 0.4
    via2 $x $yrail
    via1 $x $yrail
}
via1 62.7 $yvdd
via2 62.7 $yvdd
via3 62.7 $yvdd
rect m3 62.45 [expr {$yvdd - 0.25}] 62.95 [expr {$yvdd + 0.25}]
vwire m4 62.7 21.7 $yvdd 0.4
vwire m3 68.5 22.3 [dict get $track n pbias] 0.4
dict lappend reach "n pbias" 68.5

# tracks, each from its first via to its last
dict for {key xs} $reach {
    lassign $key channel net
    set xs [lsort -real $xs]
    hwire m3 [dict get $track $channel $net] [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}]
}

# ports in the schematic's order, and pbias for the start-up bench
set index 0
foreach net {vbg vcas vbd} {
    set x [dict get $xlink $net]
    set y [dict get $track n $net]
    area [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
    port make [incr index]
}
area 6.0 [expr {$yvdd - 0.16}] 7.0 [expr {$yvdd + 0.16}]
label vdd c metal1
port make [incr index]
area 6.5 [expr {$yrail - 0.165}] 7.0 [expr {$yrail + 0.165}]
label vss c metal1
port make [incr index]
set x [dict get $xlink pbias]
set y [dict get $track n pbias]
area [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
label pbias c metal3

cellname delete (UNNAMED)
select top cell
save lna_bias
writeall force

} message]} {
    puts stderr "lna_bias.tcl: $message"
    exit 1
}
quit -noprompt
