bosvc zf_loop: loop gain of each Z follower in place, into its 10 pF, at code 15
.param code=15 j1=0 j2=0
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0

* current into each follower's input with the loop left whole, so v(out)/v(in) is its closed
* unity-feedback response H
Ij1 0 xdut.x1 dc 0 ac {j1}
Ij2 0 xdut.x2 dc 0 ac {j2}

.control
set wr_singlescale
set wr_vecnames

alterparam j1=1
reset
ac dec 40 1k 1g
let h = v(vlp) / v(xdut.x1)
wrdata zf1.txt h

alterparam j1=0
alterparam j2=1
reset
ac dec 40 1k 1g
let h = v(vhp) / v(xdut.x2)
wrdata zf2.txt h
.endc
.end
