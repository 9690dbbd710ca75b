set here [file dirname [file normalize [info script]]]
cd [file join $here .. build layout]

# magic's flat extraction of a cell's GDS, with the isolbox lines that core.tcl or top.tcl wrote
# the macro is flattened first: extracted by hierarchy, its blocks' device cells (guard ring as
# their substrate) pull the isolated p-wells of IIN and VREF into the substrate node, and the
# wiring capacitance of IIN and VREF is lost
proc flat {cell {flatten 0}} {
    gds read $cell.gds
    load $cell
    if {$flatten} {
        flatten -dotoplabels ${cell}_flat
        load ${cell}_flat
    }
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.magic.spice

    set f [open $cell.magic.spice]
    set text [read $f]
    close $f
    regsub -all "${cell}_flat" $text $cell text

    # each nBuLay is one node with its NWell ring, so it takes the net that the ring is wired to;
    # a node still named dw_ is a ring wired to no net, and then no netlist is written
    set floating [lsort -unique [regexp -all -inline {[^\s]*dw_[0-9n_]+#} $text]]
    if {[llength $floating]} {
        puts "extract: $cell: nBuLay and NWell ring on no net: $floating"
        return
    }
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^C\S* (\S+) (\S+) } $line -> a b] && $a eq $b} continue
        lappend kept $line
    }
    set text [join $kept \n]

    # a net that only capacitors reach is an rppd body, whose capacitance the kit's model carries:
    # its capacitors go (left in, they float the operating point)
    set used {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} {
            foreach n $ports { dict set used $n 1 }
        } elseif {[regexp {^X} $line]} {
            foreach w [lrange $line 1 end] {
                if {[string first = $w] >= 0} break
                dict set used $w 1
            }
        }
    }
    set kept {}
    set bodies {}
    foreach line [split $text \n] {
        if {[regexp {^C\S* (\S+) (\S+) } $line -> a b]} {
            if {![dict exists $used $a]} { dict set bodies $a 1; continue }
            if {![dict exists $used $b]} { dict set bodies $b 1; continue }
        }
        lappend kept $line
    }
    set text [join $kept \n]
    puts "extract: $cell: capacitors of [dict size $bodies] nets that reach no device dropped"

    # the macro's c1 units and xcr named as in cells/bosvc.spice, for the probes of bench transfer
    if {$cell eq "bosvc"} {
        set units {A B C D}
        set kept {}
        foreach line [split $text \n] {
            if {[regexp {^X\S+ IIN Y2 cap_cmim (.*)$} $line -> rest] && [llength $units]} {
                set line "XC1[lindex $units 0] IIN Y2 cap_cmim $rest"
                set units [lrange $units 1 end]
            } elseif {[regexp {^X\S+ R VREF cap_cmim (.*)$} $line -> rest]} {
                set line "XCR R VREF cap_cmim $rest"
            }
            lappend kept $line
        }
        if {[llength $units]} {
            puts "extract: bosvc: [llength $units] of c1's four units not found"
            return
        }
        set text [join $kept \n]
    }

    # ports in the schematic's order
    # a GDS rewritten by extblock.py loses the order, and magic then takes other labels as ports too
    set f [open ../../cells/$cell.spice]
    regexp -line "^\\.subckt $cell .*$" [read $f] header
    close $f
    regsub -line "^\\.subckt $cell .*$" $text $header text

    # isolbox lines from the drawn nBuLay, since magic extracts none
    set f [open $cell.isolbox]
    set boxes [split [string trim [read $f]] \n]
    close $f
    set lines {}
    set i 0
    foreach b $boxes { lappend lines "XISO[incr i] $b" }
    regsub {\n\.ends} $text "\n[join $lines \n]\n.ends" text
    set f [open $cell.extracted.spice w]
    puts -nonewline $f $text
    close $f

    # netlist for the stand-in match, without capacitors and shorted dummies
    set f [open $cell.lvs.spice w]
    foreach line [split $text \n] {
        if {[string match C* $line]} continue
        if {[regexp {^X\S* (\S+) \S+ (\S+) \S+ sg13_hv_} $line -> d s] && $d eq $s} continue
        if {[regexp {^X\S* (\S+) (\S+) \S+ rppd } $line -> a b] && $a eq $b} continue
        puts $f $line
    }
    close $f
}

# bosvc_ystage alone, then the whole macro where make macro has drawn it
gds noduplicates true
flat bosvc_ystage
if {[file exists bosvc.gds]} { flat bosvc 1 }
quit -noprompt
