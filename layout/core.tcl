set here [file dirname [file normalize [info script]]]
file delete -force [file join $here .. build layout]
file mkdir [file join $here .. build layout]
cd [file join $here .. build layout]
units microns
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# kit device centred at x y
proc device {name type w l nf x y} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 1 conn_gates 0 \
                  topc 1 botc 0 viagate 0 viasrc 100 viadrn 100 set_y_to_guard 0.45]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set p [expr {$l + 0.38}]
    dict set ::dev $name [dict create type $type x $x y $y w $w l $l nf $nf p $p \
        yc [expr {$y - 0.095}] rx [expr {$nf * $p / 2 + 0.59}] ry [expr {$w / 2.0 + 0.805}]]
}

proc dv {name key} { dict get [dict get $::dev $name] $key }

# stripe i and gate j positions
proc sx {name i} { expr {[dv $name x] + ($i - [dv $name nf] / 2.0) * [dv $name p]} }
proc gx {name j} { expr {[dv $name x] + ($j - 0.5 - [dv $name nf] / 2.0) * [dv $name p]} }
proc stripe_top {name} { expr {[dv $name yc] + [dv $name w] / 2.0 - 0.03} }
proc stripe_bot {name} { expr {[dv $name yc] - [dv $name w] / 2.0 + 0.03} }
proc gate_y {name} { expr {[dv $name yc] + [dv $name w] / 2.0 + 0.22} }
proc ring_top {name} { expr {[dv $name y] + [dv $name ry] - 0.08} }
proc ring_bot {name} { expr {[dv $name y] - [dv $name ry] + 0.08} }

# metal1 across gate pads j0..j1
proc gate_strap {name j0 j1} {
    set y [gate_y $name]
    set h [expr {[dv $name p] / 2 - 0.17}]
    rect m1 [expr {[gx $name $j0] - $h}] [expr {$y - 0.08}] [expr {[gx $name $j1] + $h}] [expr {$y + 0.08}]
}

# terminals, wired later by track
proc stub {net x y} { dict lappend ::stubs $net [list $x $y] }
proc sd {net name args} { foreach i $args { dict lappend ::sdstubs $net [list $name $i] } }
proc gate {net name j} {
    via1 [gx $name $j] [gate_y $name]
    stub $net [gx $name $j] [gate_y $name]
}
proc body {net name x side} {
    set y [expr {$side eq "top" ? [ring_top $name] : [ring_bot $name]}]
    via1 $x $y
    stub $net $x $y
}

# metal3 track of a net
proc track {net y {width 0.38}} {
    set xs {}
    if {[dict exists $::sdstubs $net]} {
        foreach s [dict get $::sdstubs $net] {
            lassign $s name i
            set x [sx $name $i]
            set y1 [expr {$y > [dv $name yc] ? [stripe_top $name] : [stripe_bot $name]}]
            rect m2 [expr {$x - 0.1}] [expr {min($y, $y1)}] [expr {$x + 0.1}] [expr {max($y, $y1)}]
            via2 $x $y
            lappend xs $x
        }
    }
    if {[dict exists $::stubs $net]} {
        foreach s [dict get $::stubs $net] {
            lassign $s x y1
            rect m2 [expr {$x - 0.1}] [expr {min($y, $y1)}] [expr {$x + 0.1}] [expr {max($y, $y1)}]
            via2 $x $y
            lappend xs $x
        }
    }
    set xs [lsort -real $xs]
    set h [expr {$width / 2}]
    rect m3 [expr {[lindex $xs 0] - 0.19}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.19}] [expr {$y + $h}]
    dict set ::tracks $net [list [lindex $xs 0] [lindex $xs end] $y]
    lappend ::lines [list $net [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] $y $width]
    dict unset ::stubs $net
    dict unset ::sdstubs $net
}

proc pin {net} {
    lassign [dict get $::tracks $net] x0 x1 y
    box values ${x0}um [expr {$y - 0.1}]um [expr {$x0 + 0.2}]um [expr {$y + 0.1}]um
    label $net c metal3
    port make
}

# an inner net named for the macro's extraction, no port
proc tag {net} {
    lassign [dict get $::tracks $net] x0 x1 y
    box values ${x0}um [expr {$y - 0.1}]um [expr {$x0 + 0.2}]um [expr {$y + 0.1}]um
    label $net c metal3
}

proc begin {cell} {
    load $cell
    set ::dev {}
    set ::stubs {}
    set ::sdstubs {}
    set ::tracks {}
    set ::iso {}
    set ::lines {}
}

# margins to LU.b and wide-line space
# printed only (the kit's deck judges both rules), with an NMOS's N+ measured to its own guard ring.
proc margins {cell} {
    set lub 0
    dict for {name d} $::dev {
        if {[string match *nmos [dict get $d type]]} {
            set lub [expr {max($lub, min([dict get $d rx], [dict get $d ry]) - 0.3)}]
        }
    }
    if {$lub > 0} {
        puts [format "margin %s LU.b: N+ at most %.2f um from a p+ tie (rule 20 um)" $cell $lub]
    }
    set space ""
    foreach a $::lines {
        lassign $a net x0 x1 y w
        if {$w <= 0.39} continue
        foreach b $::lines {
            lassign $b net2 u0 u1 v w2
            if {$b eq $a || [expr {min($x1, $u1) - max($x0, $u0)}] <= 1.0} continue
            set gap [expr {abs($y - $v) - ($w + $w2) / 2}]
            if {$space eq "" || $gap < $space} { set space $gap }
        }
    }
    if {$space eq ""} {
        puts "margin $cell wide lines: no metal3 line wider than 0.39 um runs beside another"
    } else {
        puts [format "margin %s wide lines: %.2f um beside a metal3 line wider than 0.39 um (rule 0.24 um)" $cell $space]
    }
}

proc finish {cell ports} {
    set i 1
    foreach p $ports { pin $p }
    margins $cell
    select top cell
    save $cell
    gds write $cell
    # isolated p-wells for the extraction step, since magic extracts no isolbox
    if {[llength $::iso]} {
        set f [open $cell.isolbox w]
        puts $f [join $::iso \n]
        close $f
    }
}

# gate via lifted off the pad, for gates so short that a via on the pad comes near the stripes
proc gate_high {net name j} {
    set x [gx $name $j]
    set y [expr {[gate_y $name] + 0.18}]
    rect m1 [expr {$x - 0.15}] [gate_y $name] [expr {$x + 0.15}] $y
    via1 $x $y
    stub $net $x $y
}


# isolated p-well around devices, its NWell ring (and so the nBuLay) on net ring
# at m = 1.65 um the nBuLay encloses the device's p+ active by 1.58 um (nmosi.b asks 1.24 um), and
# its 0.9 um NWell ring (nmosi.d asks 0.62 um) keeps 0.68 um from that active (NW.f1 asks 0.62 um).
proc isolate {names net ring} {
    set m 1.65
    set first [lindex $names 0]
    set x0 [expr {[dv $first x] - [dv $first rx] - $m}]
    set x1 [expr {[dv $first x] + [dv $first rx] + $m}]
    set y0 [expr {[dv $first y] - [dv $first ry] - $m}]
    set y1 [expr {[dv $first y] + [dv $first ry] + $m}]
    foreach name $names {
        set x0 [expr {min($x0, [dv $name x] - [dv $name rx] - $m)}]
        set x1 [expr {max($x1, [dv $name x] + [dv $name rx] + $m)}]
        set y0 [expr {min($y0, [dv $name y] - [dv $name ry] - $m)}]
        set y1 [expr {max($y1, [dv $name y] + [dv $name ry] + $m)}]
    }
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell $x0 $y0 [expr {$x0 + 0.9}] $y1
    rect nwell [expr {$x1 - 0.9}] $y0 $x1 $y1
    rect nwell $x0 $y0 $x1 [expr {$y0 + 0.9}]
    rect nwell $x0 [expr {$y1 - 0.9}] $x1 $y1
    set a [expr {$x0 + 0.45}]
    set b [expr {$x1 - 0.45}]
    set c [expr {$y0 + 0.45}]
    set d [expr {$y1 - 0.45}]
    foreach {u0 v0 u1 v1 dir} [list $a $c $a $d v $b $c $b $d v $a $c $b $c h $a $d $b $d h] {
        rect m1 [expr {$u0 - 0.085}] [expr {$v0 - 0.085}] [expr {$u1 + 0.085}] [expr {$v1 + 0.085}]
        rect nsd [expr {$u0 - 0.155}] [expr {$v0 - 0.155}] [expr {$u1 + 0.155}] [expr {$v1 + 0.155}]
        if {$dir eq "v"} {
            rect nsc [expr {$u0 - 0.085}] [expr {$v0 + 0.3}] [expr {$u1 + 0.085}] [expr {$v1 - 0.3}]
        } else {
            rect nsc [expr {$u0 + 0.3}] [expr {$v0 - 0.085}] [expr {$u1 - 0.3}] [expr {$v1 + 0.085}]
        }
    }
    foreach name $names { dict set ::dev $name iso [list $x0 $y0 $x1 $y1] }
    lappend ::iso [format "%s %s VSS isolbox w=%.3fu l=%.3fu" $net $ring [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# NWell ring tied at x on its bottom side
proc ring_tie {net name x} {
    set y [expr {[lindex [dv $name iso] 1] + 0.45}]
    via1 $x $y
    stub $net $x $y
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

# dummy gate j tied to stripe i
proc tie {name j i} {
    set x [sx $name $i]
    set g [gx $name $j]
    set y [gate_y $name]
    via1 $g $y
    rect m2 [expr {min($x, $g) - 0.1}] [expr {$y - 0.1}] [expr {max($x, $g) + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [stripe_top $name] [expr {$x + 0.1}] $y
}

# bosvc_ystage, M1 in halves about M2
# each half of M1 shares its p-well with a half of the cascode M1C on its outer side; MB and MP sit
# right of the wells in the substrate. rows start at y = 0, the bottom of the guard rings.
begin bosvc_ystage
foreach {s m1 m1c k j jc dm sy} {-1 m1a m1ca 2 1 1 2 {0 1 3} 1 m1b m1cb 1 3 2 1 {0 2 3}} {
    device $m1 sg13_hv_nmos 3.3 1 3 [expr {$s * 12.2}] 2.525
    device $m1c sg13_hv_nmos 5 0.5 2 [expr {$s * 16.87}] 3.375
    isolate [list $m1c $m1] Y VREF
    gate_strap $m1 $k [expr {$k + 1}]
    gate R $m1 2
    gate Y $m1 $j
    sd Y $m1 {*}$sy
    sd dm $m1 $dm
    body Y $m1 [dv $m1 x] bot
    gate_strap $m1c 1 2
    gate_high RC $m1c $jc
    sd dm $m1c 0 2
    sd D $m1c 1
    # the two rings joined, both on Y
    set a [expr {[dv $m1c x] - $s * [dv $m1c rx]}]
    set b [expr {[dv $m1 x] + $s * [dv $m1 rx]}]
    rect m1 [expr {min($a, $b) - 0.1}] 1.0 [expr {max($a, $b) + 0.1}] 1.4
    ring_tie VREF $m1 [expr {$s * 18.9}]
}
device m2 sg13_hv_nmos 3.3 1 3 0 2.525
isolate m2 VREF VREF
# R rises from stripe 2 and gate 3
gate_strap m2 2 3
gate R m2 3
tie m2 3 3
gate VREF m2 1
sd VREF m2 0 1
sd R m2 2
body VREF m2 0 bot
ring_tie VREF m2 -3.4

# cascode bias diode in the substrate
# flattened as mp is: as a device cell it made ext2spice name the substrate node Y
device mb sg13_hv_nmos 10 1 4 24.6 5.875
flatten -doinplace mb
gate_strap mb 1 4
gate RC mb 2
sd RC mb 1 3
sd VREF mb 0 2 4
body VSS mb [gx mb 4] bot

# cascode bias pmos in its own n-well
# flattened, since as a subcell without substrate it made ext2spice write the substrate as VREF
device mp sg13_hv_pmos 2 3 1 31.7 8.0
flatten -doinplace mp
gate BC mp 1
sd RC mp 1
sd VDD mp 0
body VDD mp [dv mp x] bot

# d over a vdd shield, beside the vdd track
# metal1 under d's track and its risers out of the wells, tied at both ends; d's capacitance to vss
# would make the mirror lag vdd.
rect m1 -19.5 -6.55 19.5 -4.3
foreach x {-16.87 16.87} { rect m1 [expr {$x - 0.3}] -4.3 [expr {$x + 0.3}] -1.45 }
foreach x {-17.6 17.6} {
    via1 $x -4.95
    stub VDD $x -4.95
}

subring -21.2 -6.9 35.5 12.5
via1 34.5 -6.9
stub VSS 34.5 -6.9
track RC 9.2
track BC 10.0
track R 7.2
track Y -2.5
track dm -3.2
track VREF -3.9
track VDD -4.6
track D -5.3
track VSS -6.0
finish bosvc_ystage {Y D R VREF BC VDD VSS}

# common-centroid pair in 4k + 2 fingers
# drains run A BB AA .. BB A between shared sources, with a dummy on A at each end. a diode mirror
# (ga equal to gb) takes one strap.
proc abba {name da db s ga gb} {
    set nf [dv $name nf]
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0 && $i > 0 && $i < $nf} {
            sd $s $name $i
        } elseif {$i % 4 == 3} {
            sd $db $name $i
        } else {
            sd $da $name $i
        }
    }
    if {$ga eq $gb} {
        gate_strap $name 1 $nf
        gate $ga $name [expr {$nf / 2}]
        return
    }
    gate $ga $name 2
    gate $ga $name [expr {$nf - 1}]
    for {set j 3} {$j < $nf - 1} {incr j 4} {
        gate_strap $name $j [expr {$j + 1}]
        gate $gb $name $j
        if {$j + 3 < $nf - 1} {
            gate_strap $name [expr {$j + 2}] [expr {$j + 3}]
            gate $ga $name [expr {$j + 2}]
        }
    }
    tie $name 1 0
    tie $name $nf $nf
}

# rppd centred at x y, nx bars side by side
# each head's metal1 is widened, since with vias 0 the generator leaves it a 0.16 um strip.
proc resistor {name w l x y {nx 1}} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l nx $nx bar 0 vias 0]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    # bar pitch, the generator's 0.48 um spacing
    set p [expr {$w + 0.48}]
    dict set ::dev $name [dict create type rppd x $x y $y w $w l $l nx $nx p $p \
        rx [expr {($nx - 1) * $p / 2 + $w / 2.0 + 0.64}] ry [expr {$l / 2.0 + 1.07}]]
    for {set k 0} {$k < $nx} {incr k} {
        set b [bar_x $name $k]
        foreach side {top bot} {
            set h [head_y $name $side]
            rect m1 [expr {$b - $w / 2.0 + 0.02}] [expr {$h - 0.18}] [expr {$b + $w / 2.0 - 0.02}] [expr {$h + 0.18}]
        }
    }
}
proc bar_x {name k} { expr {[dv $name x] + ($k - ([dv $name nx] - 1) / 2.0) * [dv $name p]} }
proc head_y {name side} { expr {[dv $name y] + ($side eq "top" ? 1 : -1) * ([dv $name l] / 2.0 + 0.28)} }
proc head {net name side {k 0}} {
    via1 [bar_x $name $k] [head_y $name $side]
    stub $net [bar_x $name $k] [head_y $name $side]
}

# bars in series, joined at alternate ends from the top, so that an even count ends at the bottom
proc chain {name} {
    for {set k 0} {$k < [dv $name nx] - 1} {incr k} {
        set h [head_y $name [expr {$k % 2 ? "bot" : "top"}]]
        rect m1 [expr {[bar_x $name $k] - [dv $name w] / 2.0 + 0.02}] [expr {$h - 0.18}] \
            [expr {[bar_x $name [expr {$k + 1}]] + [dv $name w] / 2.0 - 0.02}] [expr {$h + 0.18}]
    }
}

# cap_cmim centred at x y
proc mim {name w l x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l wmax $w lmax $l]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    dict set ::dev $name [dict create type cap_cmim x $x y $y w $w l $l]
}

# metal3 up to metal5
proc via34 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect m5 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# cap plate from the net's track
# the bottom plate (Metal5) takes a Metal5 tab, and the top plate comes out on TopMetal1 onto a
# Metal5 island 1 um clear of the bottom plate.
proc plate {net name side} {
    lassign [dict get $::tracks $net] x0 x1 y
    set e [expr {[dv $name x] - [dv $name w] / 2.0 - 0.6}]
    if {$side eq "bot"} {
        set x [expr {$e - 0.8}]
        rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$e + 0.6}] [expr {$y + 0.4}]
    } else {
        set c [expr {$e - 1.82}]
        set x [expr {$c - 0.4}]
        rect m5 [expr {$c - 0.82}] [expr {$y - 0.82}] [expr {$c + 0.82}] [expr {$y + 0.82}]
        rect m6 [expr {$c - 0.3}] [expr {$y - 0.82}] [expr {$e + 1.8}] [expr {$y + 0.82}]
        rect via5 [expr {$c + 0.1}] [expr {$y - 0.31}] [expr {$c + 0.72}] [expr {$y + 0.31}]
    }
    rect m3 $x1 [expr {$y - 0.19}] $x [expr {$y + 0.19}]
    via34 $x $y
}

# bosvc_yxmirror, cascodes above the pair
begin bosvc_yxmirror
device m34 sg13_hv_pmos 12 5 10 0 0
gate_strap m34 2 9
gate IN m34 5
sd VDD m34 0 1 3 5 7 9 10
sd N3 m34 2 8
sd N4 m34 4 6
gate VDD m34 1
gate VDD m34 10
body VDD m34 0 bot
stub VDD -28.2 19.8
track VDD -8.2 0.6
device m3c sg13_hv_pmos 6 1 4 -10 14.5
gate_strap m3c 1 4
sd N3 m3c 0 2 4
sd IN m3c 1 3
gate BC m3c 2
body VDD m3c -10 top
device m4c sg13_hv_pmos 6 1 4 10 14.5
gate_strap m4c 1 4
sd N4 m4c 0 2 4
sd OUT m4c 1 3
gate BC m4c 2
body VDD m4c 10 top
device m5 sg13_hv_pmos 2 3 1 0 14.5
sd VDD m5 0
sd BC m5 1
gate BC m5 1
body VDD m5 0 top
track N3 7.8
track N4 8.5
track IN 9.2
track BC 9.9
track OUT 10.6
stub VDD -28.2 19.8
track VDD 19.8 0.6
finish bosvc_yxmirror {IN OUT BC VDD}

# bosvc_idac, rows from the bottom
begin bosvc_idac

# output sinks and diode
# ICB takes the end stripe without a dummy, whose gate would load it.
device sink sg13_hv_nmos 7.5 16 14 0.0 4.555
gate_strap sink 2 14
gate N sink 8
gate VSS sink 1
sd VSS sink 0 1 3 5 7 9 11 13
sd nX sink 2 12
sd nY sink 4 10
sd nN1 sink 6 8
sd ICB sink 14
body VSS sink [gx sink 1] bot

# sink cascodes
foreach {name out in x gj bj} {xmcx ICX nX -8.3 2 1 xmcn1 N nN1 0 4 1 xmcy ICY nY 8.3 3 1} {
    device $name sg13_hv_nmos 12 1 4 $x 21.505
    gate_strap $name 1 4
    gate VCN $name $gj
    sd $in $name 0 2 4
    sd $out $name 1 3
    body VSS $name [gx $name $bj] top
}

# pmos stacked diode and mirror
# ICR takes the end stripe without a dummy, as ICB does.
device pm sg13_hv_pmos 15 8 10 -84.32 23.005
gate_strap pm 2 10
gate SUM pm 5
gate VDD pm 1
sd VDD pm 0 1 3 5 7 9
sd SUM pm 2 8
sd nP2 pm 4 6
sd ICR pm 10
body VDD pm [gx pm 1] top
device p1c sg13_hv_pmos 10 1 4 -26.7 20.505
gate_strap p1c 1 4
gate SUM2 p1c 3
sd SUM p1c 0 2 4
sd SUM2 p1c 1 3
body SUM p1c [gx p1c 1] top
device pc2 sg13_hv_pmos 10 1 4 -16.6 20.505
gate_strap pc2 1 4
gate SUM2 pc2 3
sd nP2 pc2 0 2 4
sd N pc2 1 3
body nP2 pc2 [gx pc2 1] top

# sink row tracks, VSS wide and tied up at both sides
stub VSS -134 80.6
stub VSS 134 80.6
track VSS -0.9 1.2
track ICB 9.8
track N 10.5
track nX 11.2
track nY 11.9
track nN1 12.6
track ICX 13.3
track ICY 14.0

# dac and reference units
# halves about x = 0, with MU0 and one finger of MR at the inner ends
device dacl sg13_hv_nmos 6 9 12 -57.67 41.255
gate_strap dacl 2 12
gate IREF dacl 6
gate VSS dacl 1
sd VSS dacl 0 1 3 5 7 9 11
sd nA3 dacl 2 8
sd nA2 dacl 4
sd nA dacl 6
sd nA1 dacl 10
sd nA0 dacl 12
body VSS dacl [gx dacl 1] bot
device dacr sg13_hv_nmos 6 9 10 48.29 41.255
gate_strap dacr 1 9
gate IREF dacr 5
gate VSS dacr 10
sd VSS dacr 1 3 5 7 9 10
sd nA dacr 0 4
sd nA3 dacr 2 8
sd nA2 dacr 6
body VSS dacr [gx dacr 10] bot

stub SUM2 0 52.05
stub VCN -6.08 52.75
stub VDD 99.15 55.2
stub VSS -134 36.55
stub VSS 134 36.55
track SUM 32.0
track nP2 32.7
track ICR 33.4
track SUM2 34.1
track VCN 34.8
track VDD 35.65 0.6
track VSS 36.55 0.6

# unit cascodes
foreach {name nf x in out gj bj} {
    xmcr 5 -10.77 nA IREF 3 1  xmc3 8 10.77 nA3 nB3 4 1  xmc2 4 -29.53 nA2 nB2 2 1
    xmc1 2 27.45 nA1 nB1 1 2  xmc0 1 32.3 nA0 nB0 1 1  xmcib1 10 -48.29 nIB1 IB1 5 1
    xmcib2 10 48.29 nIB2 IB2 6 10  xmcib3 5 -67.05 nIB3 IB3 3 1
} {
    device $name sg13_hv_nmos 4 1 $nf $x 58.805
    gate_strap $name 1 $nf
    gate VC $name $gj
    for {set i 0} {$i <= $nf} {incr i} { sd [expr {$i % 2 ? $out : $in}] $name $i }
    body VSS $name [gx $name $bj] bot
}

# dac switches
device sw3 sg13_hv_nmos 2 1 1 -91.35 57.805
device sw12 sg13_hv_nmos 2 1 2 -86.5 57.805
device sw0 sg13_hv_nmos 2 1 2 -80.96 57.805
gate D3 sw3 1
gate D1 sw12 1
gate D2 sw12 2
gate D0 sw0 1
gate CLR sw0 2
sd nB3 sw3 0
sd nB1 sw12 0
sd nB2 sw12 2
sd nB0 sw0 0 2
foreach name {sw3 sw12 sw0} {
    sd SUM2 $name 1
    body VSS $name [gx $name 1] bot
}

# code-0 clamp
device pr sg13_hv_pmos 1 0.4 3 -106.4 57.305
device nr sg13_hv_nmos 1 0.45 3 -101.17 57.305
foreach name {pr nr} {
    gate_high D3 $name 1
    gate_high D2 $name 2
    gate_high D1 $name 3
    sd CLR $name 3
}
sd VDD pr 0
body VDD pr [sx pr 0] bot
sd VSS nr 0 2
sd CLR nr 1
body VSS nr [sx nr 0] bot

# cascode bias, VC and VCN
foreach {name type w l x y d g src bx} {
    xmvc sg13_hv_nmos 1.4 10 67.05 57.505 VC VC VSS gx
    pb3 sg13_hv_pmos 4 4 96.96 58.805 VCN PB VDD gx
    xmvcn sg13_hv_nmos 0.55 11 107.62 57.08 VCN VCN VSS sx
} {
    device $name $type $w $l 1 $x $y
    gate $g $name 1
    sd $d $name 0
    sd $src $name 1
    body $src $name [$bx $name 1] bot
}
device pb sg13_hv_pmos 4 4 2 85.81 58.805
gate_strap pb 1 2
gate PB pb 2
sd VC pb 0
sd VDD pb 1
sd PB pb 2
body VDD pb [gx pb 1] bot

stub IREF 3.5 71.5
stub SUM2 0 52.05
stub VCN -6.08 52.75
stub VDD 99.15 55.2
stub VSS -134 54.3
stub VSS 134 54.3
track IREF 45.75
track nA 46.45
track nA0 47.15
track nA1 47.85
track nA2 48.55
track nA3 49.25
track IB1 49.95
track IB2 50.65
track IB3 51.35
track SUM2 52.05
track VCN 52.75
track CLR 53.45
track VSS 54.3 0.6
track VDD 55.2 0.6

# fixed bias units
# halves as in the dac row, with MBN and one finger of MIB3 at the inner ends
device ibl sg13_hv_nmos 6 9 14 -67.05 76.005
gate_strap ibl 2 14
gate IREF ibl 7
gate VSS ibl 1
sd VSS ibl 0 1 3 5 7 9 11 13
sd nIB1 ibl 2 6
sd nIB2 ibl 4 8 10
sd nIB3 ibl 12
sd PB ibl 14
body VSS ibl [gx ibl 1] top
device ibr sg13_hv_nmos 6 9 14 67.05 76.005
gate_strap ibr 1 13
gate IREF ibr 8
gate VSS ibr 14
sd VSS ibr 1 3 5 7 9 11 13 14
sd nIB3 ibr 0 2
sd nIB1 ibr 4 8 12
sd nIB2 ibr 6 10
body VSS ibr [gx ibr 14] top

stub IREF 3.5 71.5
track nB0 62.4
track nB1 63.1
track nB2 63.8
track nB3 64.5
track VC 65.2
track D0 65.9
track D1 66.6
track D2 67.3
track D3 68.0
track PB 68.7
track nIB1 69.4
track nIB2 70.1
track nIB3 70.8
track IREF 71.5
stub VSS -134 80.6
stub VSS 134 80.6
track VSS 80.6 0.6

# stack bypass over the dac and bias rows
# the Metal5 plate drops onto both VDD tracks beneath it, and SUM2 comes up beside its riser at
# x = 0, clear of the ICY and ICX tracks below the plate.
mim cb 57.74 57.74 32.695 44.475
plate SUM2 cb top
foreach y {35.65 55.2} {
    foreach x {8.0 20.0 32.0 44.0 56.0} { via34 $x $y }
}
finish bosvc_idac {IREF D3 D2 D1 D0 ICY ICX ICR ICB IB1 IB2 IB3 VDD VSS}

# bosvc_zfollower, rows from the bottom
begin bosvc_zfollower
set np 3
set nmir 2
set bias {OUT OUT OUT OUT tail IB tail OUT OUT OUT OUT}

# mirror and output device
# each mirror side (3 fingers in the schematic) is drawn as 2 nmir fingers, since an odd count a
# side has no common centroid.
device mir sg13_hv_nmos [expr {24.0 / (2 * $nmir)}] 4 [expr {4 * $nmir + 2}] 0 -1.0
abba mir nm n1 VSS nm nm
body VSS mir [sx mir 2] bot
device m6 sg13_hv_nmos 8 0.45 8 [expr {[dv mir rx] + 1.0 + 8 * 0.83 / 2 + 0.59}] -2.0
gate_strap m6 1 8
gate_high n1 m6 4
sd VSS m6 0 2 4 6 8
sd OUT m6 1 3 5 7
body VSS m6 [sx m6 0] bot
set edge [expr {[dv m6 x] + [dv m6 rx]}]

# nulling resistor and miller cap
resistor rz 2 32 [expr {$edge + 2.9}] 16.5
body VSS rz [expr {[dv rz x] - 1.0}] bot
head n1 rz bot
mim cc 44 44 [expr {$edge + 29.5}] 13.0

# bottom tracks, OUT tied up above the pair
stub OUT [expr {$edge + 0.6}] 16.9
track VSS -7.6 0.6
track OUT -8.4
plate OUT cc bot

# input pair in its own n-well
device pair sg13_hv_pmos 8 2 [expr {4 * $np + 2}] 0 10.0
abba pair nm n1 tail OUT IN
body tail pair [sx pair 2] top
track nm 3.6
track n1 4.3

# bias row in common centroid
device bias sg13_hv_pmos 8 2 [expr {2 * [llength $bias] + 2}] 0 23.0
set nf [dv bias nf]
gate_strap bias 2 [expr {$nf - 1}]
gate IB bias [expr {$nf / 2}]
gate VDD bias 1
gate VDD bias $nf
for {set i 0} {$i <= $nf} {incr i} {
    if {$i % 2 || $i == 0 || $i == $nf} {
        sd VDD bias $i
    } else {
        sd [lindex $bias [expr {$i / 2 - 1}]] bias $i
    }
}
body VDD bias [sx bias 1] top

# tracks about the bias row
stub OUT [expr {$edge + 0.6}] 16.9
track IN 15.5
track tail 16.2
track OUT 16.9
track IB 28.4
track VDD 29.2 0.6

# resistor to the top plate
head nz rz top
track nz [head_y rz top]
plate nz cc top
finish bosvc_zfollower {IN OUT IB VDD VSS}

# bosvc_hpfollower, rows from the bottom
begin bosvc_hpfollower

# pmos row, each 8/2 um unit two 4/2 um fingers about a drain stripe
# half-width fingers split each two-unit device (XMB0, XMTA, XMTB) over two rows. one drain stripe
# an entry between vdd stripes, a dummy on vdd at each end, the ring tied toward the other row.
proc bias_row {name y drains side} {
    device $name sg13_hv_pmos 4 2 [expr {2 * [llength $drains] + 2}] 0 $y
    set nf [dv $name nf]
    gate_strap $name 2 [expr {$nf - 1}]
    gate IB $name [expr {$nf / 2}]
    tie $name 1 0
    tie $name $nf $nf
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 || $i == 0 || $i == $nf} {
            sd VDD $name $i
        } else {
            sd [lindex $drains [expr {$i / 2 - 1}]] $name $i
        }
    }
    body VDD $name [sx $name 1] $side
}

# one quarter of the input pair in its own n-well, on its source
# two 6/1 um fingers about the drain, with a dummy on the source at each end
proc quarter {name x src drn g j} {
    device $name sg13_hv_pmos 6 1 4 $x 9.0
    gate_strap $name 2 3
    gate $g $name $j
    tie $name 1 0
    tie $name 4 4
    sd $src $name 0 1 3 4
    sd $drn $name 2
    body $src $name [sx $name 0] top
}

# mirror and output device, as in bosvc_zfollower
device mir sg13_hv_nmos 6 4 10 0 -1.0
abba mir nm n1 VSS nm nm
body VSS mir [sx mir 2] bot
device m6 sg13_hv_nmos 8 0.45 12 [expr {[dv mir rx] + 1.0 + 12 * 0.83 / 2 + 0.59}] -2.0
gate_strap m6 1 12
gate_high n1 m6 6
sd VSS m6 0 2 4 6 8 10 12
sd OUT m6 1 3 5 7 9 11
body VSS m6 [sx m6 0] bot

# nulling resistor and miller cap beyond the right-hand risers
resistor rz 2 32 43.5 19.18
body VSS rz [expr {[dv rz x] - 1.0}] bot
head n1 rz bot
mim cc 28.5 28.5 62.35 23.5

# bottom tracks
# risers in metal2 outside the rows: VSS and IB on the left, OUT on the right
stub VSS -41.4 52.5
stub OUT 40.7 28.95
track VSS -7.6 0.6
track OUT -8.4

# input pair, A B B A
# XM1 halves outside, XM2 halves inside, each in its own n-well on its own source (sa, sb); gate
# vias mirrored about the axis
quarter xm1a -15.0 sa n1 IN 2
quarter xm2a -5.0 sb nm OUT 2
quarter xm2b 5.0 sb nm OUT 3
quarter xm1b 15.0 sa n1 IN 3
track nm 3.6
track n1 4.3

# bias rows in common centroid
# XMS in six units a side of each row; XMB0 in the middle of both; the tails crossed, XMTA left
# of the middle below and right of it above, XMTB the other way
set out {OUT OUT OUT OUT OUT OUT}
bias_row row1 19.0 [concat $out sa IB sb $out] top

# pair tracks, which row 1 reaches from above
# each source track lies beside its own gate's track alone, so OUT couples to sb and IN to sa.
# sa and sb rise on either side to the tracks above row 2.
stub sa -40.0 30.35
stub OUT 40.7 14.25
stub sb 40.0 29.65
track sa 12.85
track IN 13.55
track OUT 14.25
plate OUT cc bot
track sb 14.95

# between the rows
stub IB -40.7 28.25
track IB 21.8
bias_row row2 25.4 [concat $out sb IB sa $out] bot
track VDD 22.6 0.6

# degeneration resistor on the axis
# eight 2/19.25 um bars in series from sa (left) to sb (right); both ends at the bottom, so the
# halves mirror each other about the axis
resistor xrs 2 19.25 0 41.2 8
chain xrs
head sa xrs bot 0
head sb xrs bot 7
body VSS xrs 0 top

# tracks above row 2
stub IB -40.7 21.8
stub OUT 40.7 -8.4
stub sb 40.0 14.95
stub sa -40.0 12.85
stub VSS -41.4 -7.6
track IB 28.25
track OUT 28.95
track sb 29.65
track sa 30.35
track VSS 52.5

# resistor to the top plate
head nz rz top
track nz [head_y rz top]
plate nz cc top
finish bosvc_hpfollower {IN OUT IB VDD VSS}

# bosvc_ibuffer, a sink block below a band of the other devices

# metal1 ties for short gates, where a via beside a stripe breaks the metal2 space
# a diode's stripe to its gate strap, a dummy's gate to the ring's top, an end stripe to the ring's side
proc strap_stripe {name i} {
    set x [sx $name $i]
    rect m1 [expr {$x - 0.15}] [expr {[stripe_top $name] - 0.1}] [expr {$x + 0.15}] [expr {[gate_y $name] + 0.08}]
}
proc ring_gate {name j} {
    set x [gx $name $j]
    rect m1 [expr {$x - 0.08}] [gate_y $name] [expr {$x + 0.08}] [ring_top $name]
}
proc ring_stripe {name i} {
    set x [sx $name $i]
    set e [expr {[dv $name x] + ($x < [dv $name x] ? -1 : 1) * ([dv $name rx] - 0.08)}]
    rect m1 [expr {min($x, $e)}] [expr {[dv $name yc] - 0.15}] [expr {max($x, $e)}] [expr {[dv $name yc] + 0.15}]
}

# bars in series, joined at alternate ends from the bottom, so that the first bar's top is free
proc chain_from_bottom {name} {
    for {set k 0} {$k < [dv $name nx] - 1} {incr k} {
        set h [head_y $name [expr {$k % 2 ? "top" : "bot"}]]
        rect m1 [expr {[bar_x $name $k] - [dv $name w] / 2.0 + 0.02}] [expr {$h - 0.18}] \
            [expr {[bar_x $name [expr {$k + 1}]] + [dv $name w] / 2.0 - 0.02}] [expr {$h + 0.18}]
    }
}

# top plate out on topmetal1 to a metal5 island right of the cap, at the height of its track
proc plate_right {net name} {
    lassign [dict get $::tracks $net] x0 x1 y
    set e [expr {[dv $name x] + [dv $name w] / 2.0 + 0.6}]
    set c [expr {$e + 1.82}]
    set x [expr {$c + 0.4}]
    rect m5 [expr {$c - 0.82}] [expr {$y - 0.82}] [expr {$c + 0.82}] [expr {$y + 0.82}]
    rect m6 [expr {$e - 1.8}] [expr {$y - 0.82}] [expr {$c + 0.3}] [expr {$y + 0.82}]
    rect via5 [expr {$c - 0.72}] [expr {$y - 0.31}] [expr {$c - 0.1}] [expr {$y + 0.31}]
    rect m3 [expr {min($x0, $x)}] [expr {$y - 0.19}] [expr {max($x1, $x)}] [expr {$y + 0.19}]
    via34 $x $y
}

begin bosvc_ibuffer
set p 16.38

# sink block at L = 16 um, seven rows
# two-finger slots about each drain, three a row; rows of x, y, y, centre, x, x, y sinks from the
# top give the y and x sinks the same centroid and second moments. the centre row holds the diode
# MN0 at the centre and the tail's three fingers beside it, each row a dummy at each end.
# each row has its own tracks at stripe height, risers on the left join them.
set riser {VSS -66.8 vbn -67.55 tl -68.3 ny -69.05 nx -69.8}
set band {vbn 3.6 tl 4.3 ny 5.0 nx 5.7 VSS 6.4}
proc row_tracks {name nets} {
    set yc [dv $name yc]
    foreach {net dy} [list [lindex $nets 0] 1.3 [lindex $nets 1] 0.4 VSS -0.6] {
        stub $net [dict get $::riser $net] [dict get $::band $net]
        track $net [expr {$yc + $dy}]
        dict set ::rows $name $net [expr {$yc + $dy}]
    }
}
set ::rows {}
set k 0
foreach drain {nx ny ny {} nx nx ny} {
    set y [expr {-8.2 * $k}]
    if {$drain ne ""} {
        set name sink$k
        device $name sg13_hv_nmos 4 16 8 0 $y
        sd VSS $name 0 1 3 5 7 8
        sd $drain $name 2 4 6
        tie $name 1 0
        tie $name 8 8
        gate_strap $name 2 7
        gate vbn $name 4
        body VSS $name [sx $name 1] bot
        row_tracks $name [list vbn $drain]
    } else {
        device tailleft sg13_hv_nmos 4 16 2 [expr {-3 * $p}] $y
        sd VSS tailleft 0 1
        sd tl tailleft 2
        tie tailleft 1 0
        gate vbn tailleft 2
        device centre sg13_hv_nmos 4 16 3 0 $y
        sd tl centre 0
        sd VSS centre 1
        sd vbn centre 2 3
        gate_strap centre 1 3
        gate vbn centre 2
        device tailright sg13_hv_nmos 4 16 2 [expr {3 * $p}] $y
        sd tl tailright 0
        sd VSS tailright 1 2
        tie tailright 2 2
        gate vbn tailright 1
        foreach name {tailleft centre tailright} {
            body VSS $name [sx $name 1] bot
        }
        row_tracks centre {vbn tl}
    }
    incr k
}

# filter cap over the sink block, two squares
# the kit allows 5625 um2 a mim (MIM.g), so the 10 pF is two 57.74 um squares; the bottom plates
# join on metal5 in the gap and tie to the rows' vss tracks there.
set w 57.74
set yf -23.37
mim xcfa $w $w [expr {-($w + 1.24) / 2}] $yf
mim xcfb $w $w [expr {($w + 1.24) / 2}] $yf
rect m5 -0.3 [expr {$yf - $w / 2 - 0.6}] 0.3 [expr {$yf + $w / 2 + 0.6}]
foreach name {sink0 sink2 centre sink5} {
    via34 0 [dict get $::rows $name VSS]
}

# filter resistor right of the sink block, eight 24.06 um bars
resistor xrf 1 24.0625 74.0 -22.33 8
chain_from_bottom xrf
head VDD xrf top 7
stub VDD 88.3 21.4
track VDD 7.1

# compensation left of the sink block, five 30.76 um bars above the cap
resistor rz 1 30.76 -78.04 -10.45 5
chain_from_bottom rz
mim cc 8.33 8.33 -78.04 -33.0
head gz rz bot 4
track gz -31.0
plate gz cc top
body VSS rz -81.0 bot
stub VSS [dict get $riser VSS] [dict get $::rows sink4 VSS]
track VSS -35.0
plate VSS cc bot

# band tracks cross the devices at stripe height, with the via on the stripe itself

# pmos load in common centroid, AABBBBAA between dummies on vf
# its n-well is on vf alone, with the ring tied to the end stripes. its short gates take metal1
# ties: the diode's stripes to the strap, the dummies to the ring.
device load sg13_hv_pmos 0.75 0.4 10 -74.42 13.895
gate_strap load 2 9
strap_stripe load 2
strap_stripe load 8
ring_gate load 1
ring_gate load 10
ring_stripe load 0
ring_stripe load 10
sd vf load 0 1 3 5 7 9 10
sd d2 load 2 8
sd g load 4 6

# amplifier pair in common centroid, AABBBBAA between dummies on the tail
# dummies on d2, where ABBA puts them, cost 5 deg of the loop's phase margin with the load's.
device pair sg13_hv_nmos 6 1 10 -59.37 11.185
gate_strap pair 2 3
gate_strap pair 4 7
gate_strap pair 8 9
gate VREF pair 2
gate VREF pair 9
gate Y pair 5
tie pair 1 0
tie pair 10 10
sd tl pair 0 1 3 5 7 9 10
sd d2 pair 2 8
sd g pair 4 6
body VSS pair [sx pair 2] bot

# common-gate device and cascode beside the pair and the y cascodes
# six fingers of 5 um keep the common-gate device's gate below the track of g.
device mc sg13_hv_nmos 5 0.45 6 -46.54 10.685
gate_strap mc 1 6
gate_high g mc 4
sd Y mc 0 2 4 6
sd k mc 1 3 5
body VSS mc [gx mc 1] bot
device mcc sg13_hv_nmos 10 1 4 -38.35 13.185
gate_strap mcc 1 4
gate vf mcc 2
sd k mcc 0 2 4
sd m mcc 1 3
body VSS mcc [sx mcc 1] bot

# cascode row, y x diode x y
device mcya sg13_hv_nmos 4 1 10 -25.75 10.185
device mcxa sg13_hv_nmos 4 1 9 -10.46 10.185
device diode sg13_hv_nmos 4 1 3 0 10.185
device mcxb sg13_hv_nmos 4 1 9 10.46 10.185
device mcyb sg13_hv_nmos 4 1 10 25.75 10.185
sd ny mcya 0 1 3 5 7 9
sd Y mcya 2 4 6 8 10
tie mcya 1 0
gate_strap mcya 2 10
gate vcn mcya 6
sd X mcxa 0 2 4 6 8
sd nx mcxa 1 3 5 7 9
gate_strap mcxa 1 9
gate vcn mcxa 5
sd vbn diode 0 1
sd vcn diode 2 3
tie diode 1 0
gate_strap diode 2 3
gate vcn diode 3
sd nx mcxb 0 2 4 6 8
sd X mcxb 1 3 5 7 9
gate_strap mcxb 1 9
gate vcn mcxb 5
sd Y mcyb 0 2 4 6 8
sd ny mcyb 1 3 5 7 9 10
tie mcyb 10 10
gate_strap mcyb 1 9
gate vcn mcyb 5
foreach {name i} {mcya 2 mcxa 0 diode 2 mcxb 1 mcyb 0} {
    body VSS $name [sx $name $i] bot
}

# mirror cascodes in common centroid, pieces 3 4 4 3
foreach {name x src out j b} {mp3a 38.28 s1 m 1 2 mp4a 44.6 s2 X 1 2 mp4b 50.92 s2 X 2 1 mp3b 57.24 s1 m 2 1} {
    device $name sg13_hv_pmos 10 1 2 $x 13.495
    gate_strap $name 1 2
    gate IB $name $j
    sd $src $name 0 2
    sd $out $name 1
    body VDD $name [gx $name $b] top
}

# unity mirror in common centroid, AABBBBAA between dummies
device mp sg13_hv_pmos 10 2 10 74.08 13.495
gate_strap mp 2 9
gate m mp 5
tie mp 1 0
tie mp 10 10
sd VDD mp 0 1 3 5 7 9 10
sd s1 mp 2 8
sd s2 mp 4 6
body VDD mp [gx mp 3] top

# bias from ib, 1 uA fingers, above the cascode row
# its n-well joins that of the mirror cascodes.
device bias sg13_hv_pmos 4 8 8 1.2 17.3
tie bias 1 0
gate_strap bias 2 8
gate IB bias 5
sd vcn bias 0 1
sd VDD bias 2 4 6
sd IB bias 3 5 7 8
body VDD bias [gx bias 3] top

# tracks below the band, the sink block's risers at the left
foreach net {vbn tl ny nx VSS} {
    stub $net [dict get $riser $net] [dict get $::rows centre [expr {$net in {ny nx} ? "VSS" : $net}]]
}
body VSS xrf 74.0 top
head vf xrf top 0
track vf 2.9
plate vf xcfa top
plate_right vf xcfb
track vbn 3.6
track tl 4.3
track ny 5.0
track nx 5.7
track VSS 6.4

# tracks in the band
# y keeps 1.3 um or more from the signal tracks beside it.
head g rz top 0
stub VDD 88.3 7.1
track k 9.0
track X 9.7
track Y 11.1
track d2 12.4
track vcn 13.2
track g 13.8
# g is probed by bench ib_loop
tag g
track s1 14.4
track VREF 15.0
track s2 15.8
track m 17.2
track IB 20.6
track VDD 21.4 0.6
finish bosvc_ibuffer {Y X VREF IB VDD VSS}
quit -noprompt
