set here [file dirname [file normalize [info script]]]
cd [file join $here .. build layout]
set cell bosvc_ystage

gds read $cell.gds
load $cell
select top cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.magic.spice

# each nBuLay is its NWell ring's node, which is tied to VDD
set f [open $cell.magic.spice]
set text [read $f]
close $f
regsub -all {dw_[0-9n_]+#} $text VDD text
set kept {}
foreach line [split $text \n] {
    if {[regexp {^C\S* (\S+) (\S+) } $line -> a b] && $a eq $b} continue
    lappend kept $line
}
set text [join $kept \n]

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

# netlist for the stand-in match, without capacitors and dummies
set f [open $cell.lvs.spice w]
foreach line [split $text \n] {
    if {[string match C* $line]} continue
    if {[regexp {^X\S* (\S+) \S+ (\S+) \S+ sg13_hv_} $line -> d s] && $d eq $s} continue
    puts $f $line
}
close $f
quit -noprompt
