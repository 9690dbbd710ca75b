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

# bosvc_ystage alone, then the whole macro
gds noduplicates true
flat bosvc_ystage
flat bosvc 1
quit -noprompt
