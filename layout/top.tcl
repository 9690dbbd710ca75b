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

# floorplan
# the ibuffer (722.6 um long) along the bottom sets the width, the rppd bank across above it. the
# idac sits top right with its sinks facing down onto the ystage, the yxmirror beside it, c1 against
# the ystage's y side and iin at the right edge. the followers keep left, their output stages 100 um
# or more from the bank.
set W 750
set H 268
set port 0

place xib bosvc_ibuffer 375 18 1
place xidac bosvc_idac 570 174.1
place xys bosvc_ystage [expr {[px xidac ICY] + 13.97}] 156
isolated xys {Y IIN VREF VREF}
place xyx bosvc_yxmirror 544 143
place xzf1 bosvc_zfollower 348 194.6
place xzf2 bosvc_hpfollower 60 90
mim xcr 36.5 490 141
mims xc1 57.74 671.7 103.5

# R1 and R2 between dummies: X1 and VREF at the right end, X2 and VREF at the left
set bank 399
dummy rd1 $bank 52
resistor r1 $bank 56
dummy rd2 $bank 60
resistor r2 $bank 64
dummy rd3 $bank 68
route VSS 0.6 $bank 66.44 $bank 2
stack $bank 2 5 7

# lanes right of the bank (metal5), tracks under the idac (metal4) and above the ibuffer (metal4)
set lane_x1 596.0
set lane_vref 597.2
set lane_ib3 598.4
set track_ib2 164.2
set track_ib3 165.4
set track_ib1 166.6
set track_bc 167.8
set track_r 169.0
set track_x1 170.2
set track_vref 42.0
set track_y2 43.2
set track_x2 44.4
set low_ib3 45.6

# X1: R1's right head, ICX, the mirror's output and the follower's input
stack {*}[head $bank 56 right] 1 4
up xidac ICX 5
up xyx OUT 5
up xzf1 IN 5
route X1 0.38 {*}[head $bank 56 right] $lane_x1 56 $lane_x1 $track_x1 [px xzf1 IN] $track_x1 {*}[at xzf1 IN]
route X1 0.38 [px xidac ICX] $track_x1 {*}[at xidac ICX]
stack [px xidac ICX] $track_x1 4 5
route X1 0.38 {*}[at xyx OUT] [px xyx OUT] $track_x1
stack [px xyx OUT] $track_x1 4 5
name X1 m4 450 $track_x1

# VREF: R1's left head, the left edge, the ibuffer, R2's right head, the ystage and XCR
stack {*}[head $bank 56 left] 1 4
stack {*}[head $bank 64 right] 1 4
up xib VREF 5
up xys VREF 5
route VREF 0.38 {*}[head $bank 56 left] 200.8 56 200.8 $track_vref $lane_vref $track_vref $lane_vref 140 510.5 140
route VREF 0.38 200.8 56 0.19 56
route VREF 0.38 [px xib VREF] $track_vref {*}[at xib VREF]
stack [px xib VREF] $track_vref 4 5
route VREF 0.38 {*}[head $bank 64 right] $lane_vref 64
stack $lane_vref 64 4 5
route VREF 0.38 [px xys VREF] 140 {*}[at xys VREF]
stack [px xys VREF] 140 4 5
bottom_plate 510.5 140 [expr {490 + 18.25}]

# Y: ICY down to the ystage, across to c1's top plate, and out to the right edge
up xidac ICY 5
up xys Y 5
route IIN 0.38 {*}[at xidac ICY] {*}[at xys Y] 610.3 [py xys Y]
stack 610.3 [py xys Y] 4 5
top_plate 610.3 [py xys Y] 620
top_plate 733.2 133.0 725
stack 733.2 133.0 4 5
route IIN 0.38 733.2 133.0 [expr {$W - 0.19}] 133.0

# Y2: c1's bottom plate to the ibuffer's input
up xib Y 5
route Y2 0.38 {*}[at xib Y] [px xib Y] $track_y2 642.2 $track_y2 642.2 45.0
name Y2 m4 500 $track_y2

# D: the ystage's drain to the mirror's input
up xys D
up xyx IN 5
route D 0.38 {*}[at xys D] [px xyx IN] [py xys D] {*}[at xyx IN]
name D m4 560 [py xys D]

# R: the replica gate, ICR and XCR's top plate
up xys R 5
up xidac ICR 5
route R 0.38 {*}[at xys R] [px xys R] $track_r 490 $track_r
route R 0.38 [px xidac ICR] $track_r {*}[at xidac ICR]
stack [px xidac ICR] $track_r 4 5
stack 490 $track_r 4 5
top_plate_y 490 $track_r 150
name R m4 540 $track_r

# BC: the mirror's cascode bias to ICB
up xyx BC 5
up xidac ICB 5
route BC 0.38 {*}[at xyx BC] [px xyx BC] $track_bc [px xidac ICB] $track_bc {*}[at xidac ICB]
name BC m4 650 $track_bc

# X2: R2's left head, the ibuffer's output and the HP follower's input
stack {*}[head $bank 64 left] 1 4
up xib X 5
up xzf2 IN 5
route X2 0.38 {*}[head $bank 64 left] 202.0 64 202.0 $track_x2
route X2 0.38 {*}[at xzf2 IN] [px xzf2 IN] $track_x2 [px xib X] $track_x2 {*}[at xib X]
stack 202.0 $track_x2 4 5
name X2 m4 300 $track_x2

# bias currents
up xidac IB1 5
up xzf1 IB 5
route IB1 0.38 {*}[at xidac IB1] [px xidac IB1] $track_ib1 [px xzf1 IB] $track_ib1 {*}[at xzf1 IB]
name IB1 m4 450 $track_ib1
up xidac IB2 5
up xzf2 IB 5
route IB2 0.38 {*}[at xidac IB2] [px xidac IB2] $track_ib2 [px xzf2 IB] $track_ib2 {*}[at xzf2 IB]
name IB2 m4 300 $track_ib2
up xidac IB3 5
up xib IB 5
route IB3 0.38 {*}[at xidac IB3] [px xidac IB3] $track_ib3 $lane_ib3 $track_ib3 $lane_ib3 $low_ib3 [px xib IB] $low_ib3 {*}[at xib IB]
name IB3 m4 450 $low_ib3

# supplies: VSS ring outside, VDD ring inside, each block tied to the nearest side
ring 0 4
ring 6.5 4
up xidac VSS 5
route VSS 0.6 {*}[at xidac VSS] [px xidac VSS] [expr {$H - 2}]
stack [px xidac VSS] [expr {$H - 2}] 5 7
up xidac VDD
route VDD 0.6 {*}[at xidac VDD] 480 [py xidac VDD] 480 [expr {$H - 8.5}]
stack 480 [expr {$H - 8.5}] 5 7
# the ystage's few uA on narrow lines, stepped off the Y line before going up
up xys VSS
route VSS 0.38 {*}[at xys VSS] 568.5 [py xys VSS] 568.5 [expr {$H - 2}]
stack 568.5 [expr {$H - 2}] 5 7
up xys VDD
route VDD 0.38 {*}[at xys VDD] 570.0 [py xys VDD] 570.0 [expr {$H - 8.5}]
stack 570.0 [expr {$H - 8.5}] 5 7
up xyx VDD
route VDD 0.6 {*}[at xyx VDD] 510 [py xyx VDD] 510 [expr {$H - 8.5}]
stack 510 [expr {$H - 8.5}] 5 7
up xzf1 VDD 5
route VDD 0.6 {*}[at xzf1 VDD] [px xzf1 VDD] [expr {$H - 8.5}]
stack [px xzf1 VDD] [expr {$H - 8.5}] 5 7
up xzf1 VSS 5
route VSS 0.6 {*}[at xzf1 VSS] [px xzf1 VSS] [expr {$H - 2}]
stack [px xzf1 VSS] [expr {$H - 2}] 5 7
up xzf2 VDD
route VDD 0.6 {*}[at xzf2 VDD] 8.5 [py xzf2 VDD]
stack 8.5 [py xzf2 VDD] 4 6
up xzf2 VSS
route VSS 0.6 {*}[at xzf2 VSS] 2 [py xzf2 VSS]
stack 2 [py xzf2 VSS] 4 6
up xib VDD 5
route VDD 0.6 {*}[at xib VDD] [px xib VDD] 8.5
stack [px xib VDD] 8.5 5 7
up xib VSS
route VSS 0.6 {*}[at xib VSS] [expr {$W - 2}] [py xib VSS]
stack [expr {$W - 2}] [py xib VSS] 4 6

# substrate ring under the VSS ring, tied at the sides
subring 2 2 [expr {$W - 2}] [expr {$H - 2}]
foreach y {30 90 170 230} {
    stack 2 $y 1 6
    stack [expr {$W - 2}] $y 1 6
}

# ports in the subcircuit's order
edge VDD m7 0 [expr {$H - 10.5}] 6.5 [expr {$H - 6.5}]
edge VSS m7 0 [expr {$H - 4}] 1 $H
edge VREF m4 0 [expr {56 - 0.19}] 1 [expr {56 + 0.19}]
foreach net {IREF} {
    up xidac $net 5
    route $net 0.38 {*}[at xidac $net] [px xidac $net] [expr {$H - 0.19}]
    edge $net m5 [expr {[px xidac $net] - 0.19}] [expr {$H - 1}] [expr {[px xidac $net] + 0.19}] $H
}
edge IIN m4 [expr {$W - 1}] [expr {133.0 - 0.19}] $W [expr {133.0 + 0.19}]
foreach net {D3 D2 D1 D0} {
    up xidac $net 5
    route $net 0.38 {*}[at xidac $net] [px xidac $net] [expr {$H - 0.19}]
    edge $net m5 [expr {[px xidac $net] - 0.19}] [expr {$H - 1}] [expr {[px xidac $net] + 0.19}] $H
}
up xzf1 OUT 5
route VLP 0.38 {*}[at xzf1 OUT] [px xzf1 OUT] [expr {$H - 0.19}]
edge VLP m5 [expr {[px xzf1 OUT] - 0.19}] [expr {$H - 1}] [expr {[px xzf1 OUT] + 0.19}] $H
up xzf2 OUT
route VHP 0.38 {*}[at xzf2 OUT] 0.19 [py xzf2 OUT]
edge VHP m4 0 [expr {[py xzf2 OUT] - 0.19}] 1 [expr {[py xzf2 OUT] + 0.19}]

margins
set f [open bosvc.isolbox w]
puts $f [join $iso \n]
close $f
select top cell
save bosvc
gds write bosvc
lef write bosvc -hide
quit -noprompt
