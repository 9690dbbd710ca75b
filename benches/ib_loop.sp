bosvc ib_loop: the second conveyor's regulation loop in place, codes 15 and 1
* As zf_loop: AC current injections at Y2 (A, the ibuffer's input) and at its internal net g (B, the
* common-gate device's gate), one at a time; T = -a b. The worst phase margin of the two codes is
* printed, and the impedance of node Y2 at 1 MHz (the ibuffer's input in parallel with C1's path to
* Y, which is 14 kOhm or more there) from the injection at Y2, at code 15.
* VREF is held stiff (1 mOhm) here. Through the host's 100 Ohm a second path closes, g -> common-gate
* current -> X2 -> R2 -> VREF -> amplifier -> g, whose gain is gm(MC) x 100 Ohm x the amplifier's
* (about 2.5 at DC with Y2 held, under 0.03 near the crossover); with Y2 held by an injection that
* path turns the two-node estimate's low-frequency end positive, so the ibuffer's own loop is read
* with it removed. The whole filter with the 100 Ohm is run in every other bench.
.param code=15 j1=0 j2=0
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0
Ij1 0 xdut.y2 dc 0 ac {j1}
Ij2 0 xdut.xib.g dc 0 ac {j2}
.control
set wr_singlescale
set wr_vecnames
alterparam rvref=1e-3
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
