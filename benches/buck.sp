bosvc buck: the main function at code 4, the ripple of a 2 MHz buck
.param code=4
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}

* the triangle starts at its 1 uA mean, so the operating point already holds the dc
Iin 0 isrc dc 0
Btri 0 isrc I = 1e-6 + 1e-6 * (2 / pi) * asin(sin(2 * pi * 2e6 * time))

.control
set wr_singlescale
set wr_vecnames
tran 2n 20u 0 2n
linearize
let elp = v(vlp) - v(vref)
let ehp = v(vhp) - v(vref)
let ipin = i(vpin)
let r1 = 0.1 / abs(i(vtw1))
let r2 = 0.1 / abs(i(vtw2))
wrdata buck.txt elp ehp ipin r1 r2
.endc
.end
