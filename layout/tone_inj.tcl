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
set nref [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.5 nf 10 viagb 100]
set nhold [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.5 nf 1 viagb 100]
set npass [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 viagb 100]
set psource [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 8 nf 1 viagt 100]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6 l 6]
load tone_inj

# floorplan: reference, hold and pass switch on the vss rail, the reference's and the hold's rings abutted and
# the pass switch's gate strap in a 0.35 um gap after them, the reference's pfet above under the vdd rail,
# the mim to the right with only mid's track reaching it
set yvss 0.0
set xref 4.8
set xhold [expr {$xref + 4.605 + 1.05}]
set xpass [expr {$xhold + 1.05 + 0.35 + 0.875}]
set xsource [expr {$xref + 0.375}]
set ysource 4.0
set yvdd [expr {$ysource + 1.04}]
set xmim [expr {$xpass + 5.28}]
set ymim 3.9

# nfets stand on the rail with their rings' m1 edges on one line
foreach {cell name x w} [list $nref xref $xref 0.5 $nhold xhold $xhold 0.5 $npass xpass $xpass 5] {
    set ny($name) [expr {$yvss + $w / 2.0 + 0.785}]
    place $cell $name $x $ny($name)
}
place $psource xsource $xsource $ysource
place $mim xcs $xmim $ymim

# holdref: one m1 bar over the top gate contacts of the reference and the hold, with the reference's
# drain stripes raised into it
set ybar [expr {$ny(xref) + 0.525}]
rect m1 [expr {$xref - 3.785}] [expr {$ybar - 0.115}] [expr {$xhold + 0.23}] [expr {$ybar + 0.115}]
for {set finger 0} {$finger < 5} {incr finger} {
    set x [expr {$xref - 3.16 + 1.58 * $finger}]
    rect m1 [expr {$x - 0.115}] [expr {$ny(xref) + 0.2}] [expr {$x + 0.115}] $ybar
}
set x [expr {$xsource + 4.145}]
via1 $x $ybar
vwire m2 $x $ybar $ysource
via1 $x $ysource

# vss: reference and hold sources down to the rail, and the pfet's gate onto one of those risers
set ylow [expr {$ny(xref) - 0.07}]
set risers {}
for {set stripe 0} {$stripe < 6} {incr stripe} {
    lappend risers [expr {$xref - 3.95 + 1.58 * $stripe}]
}
lappend risers [expr {$xhold - 0.395}]
foreach x $risers {
    via1 $x $ylow
    vwire m2 $x $yvss $ylow
    via1 $x $yvss
}
hwire m1 $yvss [expr {$xref - 4.6}] [expr {$xpass + 1.0}] 0.33
set x [lindex $risers 1]
set ygate [expr {$ysource - 0.53}]
via1 $x $ygate
vwire m2 $x $ylow $ygate

# vdd: the pfet's source up to the rail, which lies on its ring
set x [expr {$xsource - 4.145}]
via1 $x $ysource
vwire m2 $x $ysource $yvdd
via1 $x $yvdd
hwire m1 $yvdd [expr {$xsource - 4.6}] [expr {$xsource + 4.6}] 0.33

# en: the pass switch's gate frame
set yen [gate_frame $xpass $ny(xpass) 5 1.05 0.145 up]

# tone: the left stripe of the pass switch
set xtone [expr {$xpass - 0.22}]
set ytone [expr {$ny(xpass) + 2.5 - 0.18}]
via1 $xtone $ytone

# mid: the hold's drain and the pass switch's right stripe, taken at their bottom ends to a short m3 track
# into the mim's bottom plate, away from the tone stripe
set ymid $ybar
set xmidhold [expr {$xhold + 0.395}]
set xmidpass [expr {$xpass + 0.22}]
foreach x [list $xmidhold $xmidpass] {
    via1 $x $ylow
    vwire m2 $x $ylow $ymid
    via2 $x $ymid
}
hwire m3 $ymid [expr {$xmidhold - 0.2}] [expr {$xmim - 3.6}]

# ports in the schematic's order; core is labelled on the top plate alone
set index 0
area [expr {$xtone - 0.13}] [expr {$ytone - 0.16}] [expr {$xtone + 0.13}] [expr {$ytone + 0.16}]
label tone c metal2
port make [incr index]
rect m4 [expr {$xmim - 1.0}] [expr {$ymim - 0.3}] [expr {$xmim - 0.4}] [expr {$ymim + 0.3}]
label core c metal4
port make [incr index]
set x [expr {$xpass - 1.05}]
area [expr {$x - 0.13}] [expr {$yen - 0.16}] [expr {$x + 0.13}] [expr {$yen + 0.16}]
label en c metal2
port make [incr index]
area [expr {$xsource - 4.4}] [expr {$yvdd - 0.165}] [expr {$xsource - 4.1}] [expr {$yvdd + 0.165}]
label vdd c metal1
port make [incr index]
area [expr {$xref - 4.4}] [expr {$yvss - 0.165}] [expr {$xref - 4.1}] [expr {$yvss + 0.165}]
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
