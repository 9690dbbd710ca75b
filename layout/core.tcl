# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# draws bosvc_ystage, bosvc_yxmirror, bosvc_zfollower and bosvc_idac into build/layout/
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

# a device from the kit's generator, placed with its centre at x y; its geometry is kept in ::dev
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

# x of contact stripe i (0..nf) and of gate j (1..nf)
proc sx {name i} { expr {[dv $name x] + ($i - [dv $name nf] / 2.0) * [dv $name p]} }
proc gx {name j} { expr {[dv $name x] + ($j - 0.5 - [dv $name nf] / 2.0) * [dv $name p]} }
proc stripe_top {name} { expr {[dv $name yc] + [dv $name w] / 2.0 - 0.03} }
proc stripe_bot {name} { expr {[dv $name yc] - [dv $name w] / 2.0 + 0.03} }
proc gate_y {name} { expr {[dv $name yc] + [dv $name w] / 2.0 + 0.22} }
proc ring_top {name} { expr {[dv $name y] + [dv $name ry] - 0.08} }
proc ring_bot {name} { expr {[dv $name y] - [dv $name ry] + 0.08} }

# gate pads j0..j1 joined by metal1 (the generator draws one pad a finger)
proc gate_strap {name j0 j1} {
    set y [gate_y $name]
    set h [expr {[dv $name p] / 2 - 0.17}]
    rect m1 [expr {[gx $name $j0] - $h}] [expr {$y - 0.08}] [expr {[gx $name $j1] + $h}] [expr {$y + 0.08}]
}

# a stub is a metal2 line from a terminal at x y1 to the net's track; tracks are metal3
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

# track: a metal3 line at y for net; every stub and contact stripe of the net reaches it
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

proc begin {cell} {
    load $cell
    set ::dev {}
    set ::stubs {}
    set ::sdstubs {}
    set ::tracks {}
    set ::iso {}
    set ::lines {}
}

# the margins to two kit rules, from the script's own geometry (the kit's deck judges them):
# LU.b, the largest distance from the N+ of an NMOS (outside any NWell) to its p+ guard ring, and
# the smallest space beside a metal3 line wider than 0.39 um over a run above 1 um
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
    # the isolated p-wells, for the extraction step (Magic extracts no isolbox)
    if {[llength $::iso]} {
        set f [open $cell.isolbox w]
        puts $f [join $::iso \n]
        close $f
    }
}


# an isolated p-well for device NAME: nBuLay under a 0.9 um NWell ring (nmosi.d asks 0.62 um of
# NWell over nBuLay) with its n+ tie, 1.65 um clear of the device's p+ ring (NW.f1, nmosi.b)
proc isolate {name net} {
    set m 1.65
    set x0 [expr {[dv $name x] - [dv $name rx] - $m}]
    set x1 [expr {[dv $name x] + [dv $name rx] + $m}]
    set y0 [expr {[dv $name y] - [dv $name ry] - $m}]
    set y1 [expr {[dv $name y] + [dv $name ry] + $m}]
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
    dict set ::dev $name iso [list $x0 $y0 $x1 $y1]
    lappend ::iso [format "%s VDD VSS isolbox w=%.3fu l=%.3fu" $net [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# a p+ substrate tie ring (VSS) with its metal1, centred on the box x0 y0 x1 y1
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

# bosvc_ystage: M1 in two halves about its replica M2, each in its own isolated p-well with its
# body on its own source; a dummy finger at each outer end
begin bosvc_ystage
device m1a sg13_hv_nmos 3.3 1 3 -12.0 0
isolate m1a Y
gate_strap m1a 2 3
gate R m1a 2
gate Y m1a 1
sd Y m1a 0 1 3
sd D m1a 2
body Y m1a -12.0 bot
stub VDD -15.3 [expr {[lindex [dv m1a iso] 1] + 0.45}]
device m2 sg13_hv_nmos 3.3 1 3 0 0
isolate m2 VREF
gate_strap m2 2 3
gate R m2 2
gate VREF m2 1
sd VREF m2 0 1
sd R m2 2 3
body VREF m2 0 bot
stub VDD -3.3 [expr {[lindex [dv m2 iso] 1] + 0.45}]
device m1b sg13_hv_nmos 3.3 1 3 12.0 0
isolate m1b Y
gate_strap m1b 1 2
gate R m1b 2
gate Y m1b 3
sd Y m1b 0 2 3
sd D m1b 1
body Y m1b 12.0 bot
stub VDD 15.3 [expr {[lindex [dv m1b iso] 1] + 0.45}]
subring -17.5 -8.0 17.5 7.2
via1 -16.5 -8.0
stub VSS -16.5 -8.0
track R 5.0
track D 5.7
track Y -5.0
track VREF -5.7
track VDD -6.4
track VSS -7.1
finish bosvc_ystage {Y D R VREF VDD VSS}

# bosvc_yxmirror: M3/M4 in one row (drains A B B A, sources at the ends, a dummy each end),
# cascodes and the bias diode in the row above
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
quit -noprompt
