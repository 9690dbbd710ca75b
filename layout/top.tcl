set here [file dirname [file normalize [info script]]]
cd [file join $here .. build layout]
units microns
snap internal

# blocks as core.tcl wrote them, read-only so that their GDS goes out unchanged
gds readonly true
gds noduplicates true
set blocks {bosvc_idac bosvc_ystage bosvc_yxmirror bosvc_zfollower bosvc_hpfollower bosvc_ibuffer}
foreach cell $blocks { gds read $cell.gds }
file delete bosvc.mag
load bosvc
box values 0 0 1um 1um
units internal
set scale [lindex [box values] 2]
units microns

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}
proc square {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# via n joins metal n and n + 1: cut, half size, then the half sizes of both pads
set cuts {
    1 {via1 0.1 m1 0.15 m2 0.19}
    2 {via2 0.1 m2 0.19 m3 0.19}
    3 {via3 0.1 m3 0.19 m4 0.24}
    4 {via4 0.1 m4 0.24 m5 0.24}
    5 {via5 0.31 m5 0.41 m6 0.82}
    6 {via6 0.95 m6 1.0 m7 1.0}
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        lassign [dict get $::cuts $n] cut h a ha b hb
        square $a $x $y $ha
        square $b $x $y $hb
        square $cut $x $y $h
    }
}

# wire through points, metal4 across and metal5 along y, a via at each bend
set lines {}
set iso {}
proc route {net w args} {
    set h [expr {$w / 2.0}]
    lassign $args x0 y0
    foreach {x1 y1} [lrange $args 2 end] {
        set layer [expr {$y0 == $y1 ? "m4" : "m5"}]
        set r [list [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]]
        rect $layer {*}$r
        lappend ::lines [list $net $layer $w {*}$r]
        if {[info exists bend]} { stack $x0 $y0 4 5 }
        set bend 1
        lassign [list $x1 $y1] x0 y0
    }
}

# block placed with its origin at x y; ports from the labels that core.tcl saved
proc place {name cell x y {flip 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
    dict set ::cells $name $cell
    set sx [expr {$flip ? -1 : 1}]
    set f [open $cell.mag]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $line -> a b c d port]} {
            dict set ::ports $name $port [list [expr {$x + $sx * ($a + $c) / 2.0 / $::scale}] [expr {$y + ($b + $d) / 2.0 / $::scale}]]
        }
    }
}
proc at {name port} { dict get $::ports $name $port }
proc px {name port} { lindex [at $name $port] 0 }
proc py {name port} { lindex [at $name $port] 1 }
# a block's metal3 port up to metal4 or metal5
proc up {name port {top 4}} { stack {*}[at $name $port] 3 $top }

# a block's isolated p-wells for the extraction step, named as in cells/bosvc.spice
proc isolated {name nets} {
    set f [open [dict get $::cells $name].isolbox]
    foreach line [split [string trim [read $f]] \n] {
        lappend ::iso [lreplace $line 0 0 [dict get $nets [lindex $line 0]]]
    }
    close $f
}

# rppd across, centred at x y, heads widened as in core.tcl
proc resistor {name x y} {
    set cell [magic::gencell_makecell sg13g2::rppd w 2 l 385.5 bar 0 vias 0]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell 90 child 0 0 parent ${x}um ${y}um
    identify $name
    foreach s {1 -1} {
        rect m1 [expr {$x + $s * 193.03 - 0.18}] [expr {$y - 0.98}] [expr {$x + $s * 193.03 + 0.18}] [expr {$y + 0.98}]
    }
    # own p+ ring up to metal5 for VSS
    stack $x [expr {$y - 1.56}] 1 5
}
proc head {x y side} { list [expr {$x + ($side eq "right" ? 193.03 : -193.03)}] $y }
# dummy: both heads on its own ring
proc dummy {name x y} {
    resistor $name $x $y
    foreach s {1 -1} {
        rect m1 [expr {$x + $s * 193.03}] [expr {$y - 0.2}] [expr {$x + $s * 193.82}] [expr {$y + 0.2}]
    }
}

# cap_cmim w x w centred at x y
# the bottom plate (metal5) reaches 0.6 um past the mim, the top plate (topmetal1) 0.2 um inside
proc mim {name w x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w wmax $w lmax $w]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}
# four squares in a 2 x 2 array
# top plates 1.64 um apart (TM1.b), joined by four bridges; bottom plates joined on metal5 under the
# gaps, which leave no topmetal1 over metal5 outside the mims but the bridges
proc mims {name w x y} {
    set p [expr {$w - 0.4 + 1.64}]
    foreach {i dx dy} {a -1 -1 b 1 -1 c -1 1 d 1 1} {
        mim $name$i $w [expr {$x + $dx * $p / 2}] [expr {$y + $dy * $p / 2}]
    }
    set e [expr {$p / 2 + $w / 2 + 0.6}]
    rect m5 [expr {$x - 0.3}] [expr {$y - $e}] [expr {$x + 0.3}] [expr {$y + $e}]
    rect m5 [expr {$x - $e}] [expr {$y - 0.3}] [expr {$x + $e}] [expr {$y + 0.3}]
    foreach s {-1 1} {
        set c [expr {$s * $p / 2}]
        rect m6 [expr {$x - 1.5}] [expr {$y + $c - 0.82}] [expr {$x + 1.5}] [expr {$y + $c + 0.82}]
        rect m6 [expr {$x + $c - 0.82}] [expr {$y - 1.5}] [expr {$x + $c + 0.82}] [expr {$y + 1.5}]
    }
}
# top plate out on topmetal1 to a metal5 island at x y, which must lie 1 um clear of the bottom plate
proc top_plate {x y xp} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] $xp [expr {$y + 0.82}]
    stack $x $y 5 6
}
proc top_plate_y {x y yp} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] $yp
    stack $x $y 5 6
}
# bottom plate tab from the plate edge xe to a via at x y
proc bottom_plate {x y xe} {
    rect m5 $x [expr {$y - 0.3}] $xe [expr {$y + 0.3}]
    stack $x $y 4 5
}

# internal net named for the extraction, on top-cell metal
proc name {net layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $net c $layer
}
# port on metal at the macro's edge, in the subcircuit's order
proc edge {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    port make [incr ::port]
}

# supply ring: topmetal1 sides, topmetal2 top and bottom, joined at the corners
proc ring {inset w} {
    set a $inset
    set b [expr {$inset + $w}]
    set c [expr {$::W - $inset - $w}]
    set d [expr {$::W - $inset}]
    set e [expr {$::H - $inset - $w}]
    set f [expr {$::H - $inset}]
    rect m6 $a $a $b $f
    rect m6 $c $a $d $f
    rect m7 $a $a $d $b
    rect m7 $a $e $d $f
    foreach {x0 y0 x1 y1} [list $a $a $b $b $c $a $d $b $a $e $b $f $c $e $d $f] {
        rect via6 $x0 $y0 $x1 $y1
    }
}

# p+ substrate ring on a box
proc subring {x0 y0 x1 y1} {
    foreach {u0 v0 u1 v1 dir} [list $x0 $y0 $x0 $y1 v $x1 $y0 $x1 $y1 v $x0 $y0 $x1 $y0 h $x0 $y1 $x1 $y1 h] {
        rect m1 [expr {$u0 - 0.085}] [expr {$v0 - 0.085}] [expr {$u1 + 0.085}] [expr {$v1 + 0.085}]
        rect psd [expr {$u0 - 0.155}] [expr {$v0 - 0.155}] [expr {$u1 + 0.155}] [expr {$v1 + 0.155}]
        if {$dir eq "v"} {
            rect psc [expr {$u0 - 0.085}] [expr {$v0 + 0.3}] [expr {$u1 + 0.085}] [expr {$v1 - 0.3}]
        } else {
            rect psc [expr {$u0 + 0.3}] [expr {$v0 - 0.085}] [expr {$u1 - 0.3}] [expr {$v1 + 0.085}]
        }
    }
}

# margins to LU.b and wide-line space, printed only (the kit's deck judges both rules)
# every N+ outside a well is an NMOS inside its own guard ring, so LU.b is measured there; the top
# adds no N+. wide lines are the top's metal4 and metal5 wires.
proc margins {} {
    set lub 0
    foreach cell [cellname list allcells] {
        if {![string match sg13_hv_nmos_* $cell]} continue
        load $cell
        select top cell
        lassign [box values] x0 y0 x1 y1
        set lub [expr {max($lub, min($x1 - $x0, $y1 - $y0) / 2 - 0.3)}]
    }
    load bosvc
    puts [format "margin bosvc LU.b: N+ at most %.2f um from a p+ tie (rule 20 um)" $lub]
    set space ""
    foreach a $::lines {
        lassign $a net layer w x0 y0 x1 y1
        if {$w <= 0.39} continue
        foreach b $::lines {
            lassign $b net2 layer2 w2 u0 v0 u1 v1
            if {$b eq $a || $layer2 ne $layer} continue
            set run_x [expr {min($x1, $u1) - max($x0, $u0)}]
            set run_y [expr {min($y1, $v1) - max($y0, $v0)}]
            if {$run_x > 1.0} {
                set gap [expr {max($v0 - $y1, $y0 - $v1)}]
            } elseif {$run_y > 1.0} {
                set gap [expr {max($u0 - $x1, $x0 - $u1)}]
            } else continue
            if {$gap <= 0 && $net eq $net2} continue
            if {$space eq "" || $gap < $space} { set space $gap }
        }
    }
    puts [format "margin bosvc wide lines: %.2f um beside a metal4 or metal5 line wider than 0.39 um (rule 0.24 um)" $space]
}

# a port's place in its block, before placing
proc local {cell port} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $line -> a b c d p] && $p eq $port} {
            return [list [expr {($a + $c) / 2.0 / $::scale}] [expr {($b + $d) / 2.0 / $::scale}]]
        }
    }
    error "no port $port in $cell"
}

# a block's extent as core.tcl drew it
proc extent {cell} {
    load $cell
    select top cell
    set b [box values]
    load bosvc
    return $b
}

# straight wire on one layer
proc wire {net layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    set r [list [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]]
    rect $layer {*}$r
    lappend ::lines [list $net $layer $w {*}$r]
}

# VSS strip 1 um wide on metal4 over a metal3 lane from y0 to y1, cut 1.4 um round each metal4
# crossing at the ys in cuts, joined at the ys in ties to the substrate ring's stack at x = xt
proc edge_shield {x y0 y1 cuts ties xt} {
    set lo [expr {$y0 + 0.5}]
    foreach c [concat [lsort -real $cuts] [expr {$y1 - 0.45 + 0.7}]] {
        rect m4 [expr {$x - 0.5}] $lo [expr {$x + 0.5}] [expr {$c - 0.7}]
        set lo [expr {$c + 0.7}]
    }
    foreach t $ties {
        rect m4 [expr {min($x, $xt)}] [expr {$t - 0.3}] [expr {max($x, $xt)}] [expr {$t + 0.3}]
    }
}

# floorplan
# the rppd bank along the bottom sets the width. above it c1 at the left, the ystage under the
# idac's sinks with the yxmirror and xcr below it, and the ibuffer at the right with the lp
# follower over it; the idac and the hp follower along the top. the followers' output stages keep
# 85 um or more from the bank. a channel under the idac carries x1, r, bc and the bias lines, and a
# corridor right of the ystage column the risers.
set W 404
set H 247
set port 0

place xidac bosvc_idac 139.19 160.5
lassign [extent bosvc_ystage] a b c d
lassign [local bosvc_ystage Y] yx
place xys bosvc_ystage [expr {[px xidac ICY] - $yx}] [expr {150.5 - $d}]
set ys_bottom [expr {150.5 - $d + $b}]
lassign [extent bosvc_yxmirror] a b c d
place xyx bosvc_yxmirror [expr {137.0 - $a}] [expr {$ys_bottom - 3.0 - $d}]
place xib bosvc_ibuffer 309.51 81.84
# the ibuffer's inner net g, probed by bench ib_loop as xib.g
name xib_g m3 {*}[at xib g]
place xzf1 bosvc_zfollower 255.84 115.6
place xzf2 bosvc_hpfollower 356.41 167.59 1
isolated xys {Y IIN VREF VREF VSS VSS}
mims xc1 57.74 75.0 88.0
mim xcr 36.5 169.0 48.4

# R1 (X1 left, VREF right) and R2 (VREF left, X2 right) between dummies
set bank 202
dummy rd1 $bank 8
resistor r1 $bank 12
dummy rd2 $bank 16
resistor r2 $bank 20
dummy rd3 $bank 24
route VSS 0.6 $bank 22.44 $bank 2
stack $bank 2 5 7

# tracks
# x1 and r carry the filter's signal and the replica's; ib3, ib1 and bc follow VDD through their
# sources' capacitance, so a VSS shield lies between each group
set ch_x1 151.6
set ch_sh1 152.6
set ch_r 153.6
set ch_sh2 154.6
set ch_ib3 155.6
set ch_ib1 156.6
set ch_bc 157.6
set lane_x1 5.0
set lane_x2 399.0
set track_vref 27.5
set lane_bc 198.0
set lane_r 207.0
set lane_vss 215.0
set lane_vref 222.0
set lane_c1 136.0
set lane_ib3 345.0
set gap_ib 104.8

# Y: ICY straight down onto M1's source, c1's top plate off that line, IIN at the left edge
up xidac ICY 5
up xys Y 5
wire IIN m5 0.38 {*}[at xidac ICY] {*}[at xys Y]
top_plate [px xys Y] 140.0 132.0
top_plate 13.5 100.0 17.5
stack 13.5 100.0 4 5
route IIN 0.38 13.5 100.0 0.19 100.0

# D: over a VDD plane on metal4 from the ystage's VDD to the mirror's
# the ystage's VREF, VDD and D ports step 0.7 um apart, so the plane takes VDD's pad by a strip
# and keeps 0.3 um from D's pad
set dx [px xys D]
set dy [py xys D]
set ix [px xyx IN]
set iy [py xyx IN]
set top [expr {$dy - 0.54}]
rect m4 [expr {[px xys VDD] - 0.24}] [expr {$iy - 1.1}] [expr {$ix + 1.9}] $top
rect m4 [expr {[px xys VDD] - 0.24}] $top [expr {[px xys VDD] + 0.24}] [py xys VDD]
rect m4 [expr {[px xyx VDD] - 0.3}] [expr {$iy + 1.3}] [expr {[px xys VDD] - 0.24}] [expr {$ys_bottom - 0.3}]
box values [expr {$ix - 0.54}]um [expr {$iy - 1.1}]um [expr {[px xyx BC] + 0.54}]um [expr {[py xyx BC] + 0.54}]um
erase m4
up xys VDD 5
up xyx VDD
up xys D 5
up xyx IN 5
wire D m5 0.38 $dx $dy $dx $iy
wire D m5 0.38 $dx $iy $ix $iy
name D m5 $dx [expr {($dy + $iy) / 2}]
# the plane up to the top ring, the ystage's VDD joined on metal5
set vx [expr {[px xyx VDD] + 0.3}]
stack $vx [expr {[py xyx VDD] + 1.0}] 4 5
wire VDD m5 0.38 $vx [expr {[py xyx VDD] + 1.0}] $vx [expr {$H - 8.5}]
wire VDD m5 0.38 {*}[at xys VDD] $vx [py xys VDD]
stack $vx [expr {$H - 8.5}] 5 7
# the ystage's VSS into the ibuffer's VSS lane
up xys VSS 5
route VSS 0.38 {*}[at xys VSS] $lane_vss [py xys VSS] $lane_vss [py xib VSS]
# the channel's two shields, down the VSS lane
route VSS 0.38 60.0 $ch_sh2 $lane_vss $ch_sh2 $lane_vss [py xys VSS]
wire VSS m4 0.38 60.0 $ch_sh1 $lane_vss $ch_sh1
stack $lane_vss $ch_sh1 4 5

# X1: R1's left head, up the left edge, the channel, ICX, the mirror's output and the LP follower
# the edge lane on metal3, under the rings' topmetal1 by two more levels (on metal5 it took 3 fF from VDD)
stack {*}[head $bank 12 left] 1 3
wire X1 m3 0.38 {*}[head $bank 12 left] $lane_x1 12
wire X1 m3 0.38 $lane_x1 12 $lane_x1 $ch_x1
stack $lane_x1 $ch_x1 3 4
# a VSS strip on metal4 over the lane, open where IIN leaves at the edge, tied to the substrate ring's stacks
edge_shield $lane_x1 12.0 $ch_x1 {100.0} {40 130} 2
route X1 0.38 $lane_x1 $ch_x1 [px xyx OUT] $ch_x1 {*}[at xyx OUT]
up xidac ICX 5
stack [px xidac ICX] $ch_x1 4 5
wire X1 m5 0.38 [px xidac ICX] $ch_x1 {*}[at xidac ICX]
up xyx OUT 5
up xzf1 IN 5
route X1 0.38 {*}[at xyx OUT] [px xzf1 IN] [py xyx OUT] {*}[at xzf1 IN]
name X1 m4 60 $ch_x1

# VREF: both resistor ends, the port at the right edge, xcr's bottom plate, the ystage, the ibuffer
stack {*}[head $bank 12 right] 1 4
stack {*}[head $bank 20 left] 1 5
route VREF 0.38 {*}[head $bank 12 right] 391.0 12 391.0 $track_vref [lindex [head $bank 20 left] 0] $track_vref {*}[head $bank 20 left]
route VREF 0.38 {*}[head $bank 12 right] [expr {$W - 0.19}] 12
# the ystage's VREF steps left past c1's edge and down to the track; xcr's bottom plate drops onto it
up xys VREF 5
route VREF 0.38 {*}[at xys VREF] [px xys VREF] 137.5 $lane_c1 137.5 $lane_c1 $track_vref
stack $lane_c1 $track_vref 4 5
wire VREF m5 0.38 158.0 [expr {48.4 - 18.0}] 158.0 $track_vref
stack 158.0 $track_vref 4 5
up xib VREF 5
route VREF 0.38 $lane_vref $track_vref $lane_vref [py xib VREF] {*}[at xib VREF]
stack $lane_vref $track_vref 4 5

# X2: R2's right head, the ibuffer's output and the HP follower's input
# the edge lane on metal3 as X1's
stack {*}[head $bank 20 right] 1 3
wire X2 m3 0.38 {*}[head $bank 20 right] $lane_x2 20
wire X2 m3 0.38 $lane_x2 20 $lane_x2 [py xzf2 IN]
stack $lane_x2 [py xzf2 IN] 3 4
edge_shield $lane_x2 20.0 [py xzf2 IN] [list [py xib X]] {40 130 170} [expr {$W - 2}]
up xib X 5
up xzf2 IN 5
route X2 0.38 $lane_x2 [py xzf2 IN] {*}[at xzf2 IN]
route X2 0.38 {*}[at xib X] $lane_x2 [py xib X]
stack $lane_x2 [py xib X] 3 4
name X2 m4 380 [py xib X]

# Y2: c1's bottom plate to the ibuffer's input
up xib Y 5
bottom_plate 135.0 [py xib Y] 133.5
route Y2 0.38 135.0 [py xib Y] {*}[at xib Y]
name Y2 m4 140 [py xib Y]

# R: the replica gate, ICR and xcr's top plate
up xys R 5
up xidac ICR 5
route R 0.38 {*}[at xys R] [px xys R] $ch_r [px xidac ICR] $ch_r {*}[at xidac ICR]
route R 0.38 [px xys R] $ch_r $lane_r $ch_r $lane_r 69.5 175.0 69.5
stack 175.0 69.5 4 5
top_plate_y 175.0 69.5 66.0
name R m4 120 $ch_r

# BC: the mirror's cascode bias, the ystage's copy and ICB
up xyx BC 5
up xys BC 5
up xidac ICB 5
route BC 0.38 {*}[at xyx BC] [px xyx BC] 98.0 $lane_bc 98.0 $lane_bc $ch_bc [px xidac ICB] $ch_bc {*}[at xidac ICB]
route BC 0.38 {*}[at xys BC] [px xys BC] $ch_bc $lane_bc $ch_bc
name BC m4 210 $ch_bc

# bias currents
up xidac IB1 5
up xzf1 IB 5
route IB1 0.38 {*}[at xidac IB1] [px xidac IB1] $ch_ib1 [px xzf1 IB] $ch_ib1 {*}[at xzf1 IB]
name IB1 m4 200 $ch_ib1
# IB2 leaves the idac under its bypass plate on metal4
stack {*}[at xidac IB2] 3 4
up xzf2 IB 5
route IB2 0.38 {*}[at xidac IB2] [px xzf2 IB] [py xidac IB2] {*}[at xzf2 IB]
name IB2 m4 260 [py xidac IB2]
up xidac IB3 5
up xib IB 5
route IB3 0.38 {*}[at xidac IB3] [px xidac IB3] $ch_ib3 $lane_ib3 $ch_ib3 $lane_ib3 [py xib IB] {*}[at xib IB]
name IB3 m4 200 $ch_ib3

# supplies: VSS ring outside, VDD ring inside, each block tied to the nearest side
ring 0 4
ring 6.5 4
up xidac VSS
route VSS 0.6 {*}[at xidac VSS] 2 [py xidac VSS]
stack 2 [py xidac VSS] 4 6
up xidac VDD
route VDD 0.6 {*}[at xidac VDD] 8.5 [py xidac VDD]
stack 8.5 [py xidac VDD] 4 6
up xzf1 VDD 5
route VDD 0.6 {*}[at xzf1 VDD] [px xzf1 VDD] [expr {$H - 8.5}]
stack [px xzf1 VDD] [expr {$H - 8.5}] 5 7
up xzf1 VSS 5
route VSS 0.6 {*}[at xzf1 VSS] [px xzf1 VSS] [expr {$H - 2}]
stack [px xzf1 VSS] [expr {$H - 2}] 5 7
up xzf2 VDD
route VDD 0.6 {*}[at xzf2 VDD] [expr {$W - 8.5}] [py xzf2 VDD]
stack [expr {$W - 8.5}] [py xzf2 VDD] 4 6
up xzf2 VSS
route VSS 0.6 {*}[at xzf2 VSS] [expr {$W - 2}] [py xzf2 VSS]
stack [expr {$W - 2}] [py xzf2 VSS] 4 6
up xib VDD 5
route VDD 0.6 {*}[at xib VDD] [px xib VDD] $gap_ib [expr {$W - 8.5}] $gap_ib
stack [expr {$W - 8.5}] $gap_ib 4 6
up xib VSS
route VSS 0.6 {*}[at xib VSS] $lane_vss [py xib VSS] $lane_vss 2
stack $lane_vss 2 5 7

# substrate ring under the VSS ring, tied at the sides
subring 2 2 [expr {$W - 2}] [expr {$H - 2}]
foreach y {40 130 170 230} {
    stack 2 $y 1 6
    stack [expr {$W - 2}] $y 1 6
}

# ports in the subcircuit's order
edge VDD m7 0 [expr {$H - 10.5}] 6.5 [expr {$H - 6.5}]
edge VSS m7 0 [expr {$H - 4}] 1 $H
edge VREF m4 [expr {$W - 1}] [expr {12 - 0.19}] $W [expr {12 + 0.19}]
foreach net {IREF} {
    up xidac $net 5
    route $net 0.38 {*}[at xidac $net] [px xidac $net] [expr {$H - 0.19}]
    edge $net m5 [expr {[px xidac $net] - 0.19}] [expr {$H - 1}] [expr {[px xidac $net] + 0.19}] $H
}
edge IIN m4 0 [expr {100.0 - 0.19}] 1 [expr {100.0 + 0.19}]
foreach net {D3 D2 D1 D0} {
    up xidac $net 5
    route $net 0.38 {*}[at xidac $net] [px xidac $net] [expr {$H - 0.19}]
    edge $net m5 [expr {[px xidac $net] - 0.19}] [expr {$H - 1}] [expr {[px xidac $net] + 0.19}] $H
}
up xzf1 OUT 5
route VLP 0.38 {*}[at xzf1 OUT] [px xzf1 OUT] [expr {$H - 0.19}]
edge VLP m5 [expr {[px xzf1 OUT] - 0.19}] [expr {$H - 1}] [expr {[px xzf1 OUT] + 0.19}] $H
up xzf2 OUT 5
route VHP 0.38 {*}[at xzf2 OUT] [px xzf2 OUT] 201.0 [expr {$W - 0.19}] 201.0
edge VHP m4 [expr {$W - 1}] [expr {201.0 - 0.19}] $W [expr {201.0 + 0.19}]

margins
set f [open bosvc.isolbox w]
puts $f [join $iso \n]
close $f
select top cell
save bosvc
gds write bosvc
lef write bosvc -hide
quit -noprompt
