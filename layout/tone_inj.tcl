if {[catch {

source [file join [file dirname [file normalize [info script]]] lib draw.tcl]

proc place {cell name x y} {
    load tone_inj
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# m1 bars over the gate contacts at both finger ends, joined by a strap beside the device,
# and a via1 on the bar that faces the channel; returns the via's y
proc gate_frame {x y w offset reach channel} {
    set strap [expr {$x - $offset}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    if {$channel eq "up"} {
        rect m1 [expr {$strap - 0.13}] [expr {$top + 0.16}] [expr {$x + $reach}] [expr {$top + 0.48}]
        rect m1 [expr {$strap - 0.115}] [expr {$bottom - 0.39}] [expr {$x + $reach}] [expr {$bottom - 0.16}]
        set ytap [expr {$top + 0.32}]
        set ends [list [expr {$bottom - 0.39}] [expr {$top + 0.48}]]
    } else {
        rect m1 [expr {$strap - 0.13}] [expr {$bottom - 0.525}] [expr {$x + $reach}] [expr {$bottom - 0.205}]
        rect m1 [expr {$strap - 0.115}] [expr {$top + 0.205}] [expr {$x + $reach}] [expr {$top + 0.435}]
        set ytap [expr {$bottom - 0.365}]
        set ends [list [expr {$bottom - 0.525}] [expr {$top + 0.435}]]
    }
    vwire m1 $strap {*}$ends 0.23
    via1 $strap $ytap
    return $ytap
}

# a cell left by an earlier run would be loaded and drawn over
file delete -force tone_inj.mag
load tone_inj
box values 0 0 0 0

# devices from the kit's generators
set ninv [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 viagb 100]
set pinv [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 viagt 100]
set ngate [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 viagb 100]
set pgate [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 viagt 100]
set nshunt [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 2 viagb 100]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6 l 6]
load tone_inj

# floorplan: nfet row on the vss rail, pfet row under the vdd rail, m3 tracks between them,
# the mim to the right with only mid's track reaching its bottom plate
set yvss 0.0
set yvdd 11.4
set ylow 7.2
set yhigh 8.0
set xinv 1.2
set xgate 3.3
set xshunt 5.75
set xmim 11.3
set ymim 5.9

# nfets stand on the rail with their rings' m1 edges on one line
foreach {cell name x w} [list $ninv xinvn $xinv 0.5 $ngate xtgn $xgate 5 $nshunt xshunt $xshunt 6] {
    set ny($name) [expr {$yvss + $w / 2.0 + 0.785}]
    place $cell $name $x $ny($name)
}
foreach {cell name x w} [list $pinv xinvp $xinv 1 $pgate xtgp $xgate 2] {
    set py($name) [expr {$yvdd - $w / 2.0 - 0.83}]
    place $cell $name $x $py($name)
}
place $mim xcs $xmim $ymim

# gate frames; the shunt's two fingers are contacted at alternate ends, so poly bars join both ends
set ten(xinvn) [gate_frame $xinv $ny(xinvn) 0.5 1.05 0.145 up]
set ten(xtgn) [gate_frame $xgate $ny(xtgn) 5 1.05 0.145 up]
set tenb(xshunt) [gate_frame $xshunt $ny(xshunt) 6 1.31 0.385 up]
set ten(xinvp) [gate_frame $xinv $py(xinvp) 1 1.05 0.145 down]
set tenb(xtgp) [gate_frame $xgate $py(xtgp) 2 1.05 0.145 down]
foreach sign {1 -1} {
    set yin [expr {$ny(xshunt) + $sign * 3.11}]
    set yout [expr {$ny(xshunt) + $sign * 3.44}]
    rect poly [expr {$xshunt - 0.405}] $yin [expr {$xshunt + 0.405}] $yout
}

# source and drain vias: nfets at the top of a stripe, or at the bottom for vss
proc ntop {name w} { global ny; expr {$ny($name) + $w / 2.0 - 0.18} }
proc nbottom {name w} { global ny; expr {$ny($name) - $w / 2.0 + 0.18} }
proc ptop {name w} { global py; expr {$py($name) + $w / 2.0 - 0.18} }
proc pbottom {name w} { global py; expr {$py($name) - $w / 2.0 + 0.18} }

# vss: inverter and shunt sources down to the rail
foreach {x y} [list [expr {$xinv - 0.22}] [nbottom xinvn 0.5] \
        [expr {$xshunt - 0.48}] [nbottom xshunt 6] [expr {$xshunt + 0.48}] [nbottom xshunt 6]] {
    via1 $x $y
    vwire m2 $x $yvss $y
    via1 $x $yvss
}
hwire m1 $yvss 0.3 [expr {$xshunt + 1.1}] 0.33

# vdd: inverter source up to the rail, which lies on the pfet rings
set x [expr {$xinv - 0.22}]
via1 $x [ptop xinvp 1]
vwire m2 $x [ptop xinvp 1] $yvdd
via1 $x $yvdd
hwire m1 $yvdd 0.3 [expr {$xgate + 1.0}] 0.33
rect nwell [expr {$xinv - 1.055}] [expr {$yvdd - 3.925}] [expr {$xgate + 1.055}] [expr {$yvdd + 0.265}]

# en: both inverter gates, then the pass nfet's gate over the low track
set x [expr {$xinv - 1.05}]
vwire m2 $x $ten(xinvn) $ten(xinvp)
via2 $x $ylow
set x [expr {$xgate - 1.05}]
vwire m2 $x $ten(xtgn) $ylow
via2 $x $ylow
hwire m3 $ylow [expr {$xinv - 1.25}] [expr {$xgate - 0.85}]

# enb: inverter drains, then the pass pfet's and the shunt's gates over the high track
set x [expr {$xinv + 0.22}]
via1 $x [ntop xinvn 0.5]
via1 $x [pbottom xinvp 1]
vwire m2 $x [ntop xinvn 0.5] [pbottom xinvp 1]
via2 $x $yhigh
set x [expr {$xgate - 1.05}]
vwire m2 $x $yhigh $tenb(xtgp)
via2 $x $yhigh
set x [expr {$xshunt - 1.31}]
vwire m2 $x $tenb(xshunt) $yhigh
via2 $x $yhigh
hwire m3 $yhigh [expr {$xinv - 0.03}] [expr {$xshunt - 1.06}]

# tone: the left stripes of the pass gate
set x [expr {$xgate - 0.22}]
via1 $x [ntop xtgn 5]
via1 $x [pbottom xtgp 2]
vwire m2 $x [ntop xtgn 5] [pbottom xtgp 2]

# mid: the right stripes of the pass gate and the shunt's middle stripe, along the low track
# into the mim's bottom plate
set x [expr {$xgate + 0.22}]
via1 $x [ntop xtgn 5]
via1 $x [pbottom xtgp 2]
vwire m2 $x [ntop xtgn 5] [pbottom xtgp 2]
via2 $x $ylow
via1 $xshunt [ntop xshunt 6]
vwire m2 $xshunt [ntop xshunt 6] $ylow
via2 $xshunt $ylow
hwire m3 $ylow [expr {$xgate - 0.03}] [expr {$xmim - 3.6}]

# ports in the schematic's order; core is labelled on the top plate alone
set index 0
set x [expr {$xgate - 0.22}]
area [expr {$x - 0.14}] [expr {$ylow - 0.2}] [expr {$x + 0.14}] [expr {$ylow + 0.2}]
label tone c metal2
port make [incr index]
rect m4 [expr {$xmim - 1.0}] [expr {$ymim - 0.3}] [expr {$xmim - 0.4}] [expr {$ymim + 0.3}]
label core c metal4
port make [incr index]
set x [expr {$xinv - 0.3}]
area [expr {$x - 0.2}] [expr {$ylow - 0.2}] [expr {$x + 0.2}] [expr {$ylow + 0.2}]
label en c metal3
port make [incr index]
area 0.4 [expr {$yvdd - 0.165}] 0.7 [expr {$yvdd + 0.165}]
label vdd c metal1
port make [incr index]
area 0.4 [expr {$yvss - 0.165}] 0.7 [expr {$yvss + 0.165}]
label vss c metal1
port make [incr index]

cellname delete (UNNAMED)
select top cell
save tone_inj
writeall force

} message]} {
    puts stderr "tone_inj.tcl: $message"
    exit 1
}
quit -noprompt
