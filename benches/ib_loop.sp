bosvc ib_loop: the second conveyor's regulation loop in place, codes 15 and 1
.param code=15 j1=0 j2=0
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0

* injections at Y2 and at the common-gate device's gate g, one at a time
Ij1 0 xdut.y2 dc 0 ac {j1}
Ij2 0 xdut.xib.g dc 0 ac {j2}

.control
set wr_singlescale
set wr_vecnames
* vref held stiff, so that the second loop through the host's 100 Ohm (X2, R2, VREF) stays out
alterparam rvref=1e-3

* code 15
alterparam code=15
alterparam j2=0
alterparam j1=1
reset
ac dec 40 1k 1g
let ratio = v(xdut.xib.g) / v(xdut.y2)
let zy2 = v(xdut.y2)
wrdata ib_a_15.txt ratio zy2
alterparam j1=0
alterparam j2=1
reset
ac dec 40 1k 1g
let ratio = v(xdut.y2) / v(xdut.xib.g)
wrdata ib_b_15.txt ratio

* code 1
alterparam code=1
alterparam j2=0
alterparam j1=1
reset
ac dec 40 1k 1g
let ratio = v(xdut.xib.g) / v(xdut.y2)
let zy2 = v(xdut.y2)
wrdata ib_a_1.txt ratio zy2
alterparam j1=0
alterparam j2=1
reset
ac dec 40 1k 1g
let ratio = v(xdut.y2) / v(xdut.xib.g)
wrdata ib_b_1.txt ratio
.endc
.end
