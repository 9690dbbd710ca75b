bosvc startup: VDD, VREF, IREF and the code pins ramp from 0 in 20 us
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 pwl(0 0 20u {vdd})
Iin 0 isrc dc 0
.control
set wr_singlescale
set wr_vecnames
tran 20n 200u 0 50n uic
let vl = v(vlp)
let vh = v(vhp)
wrdata startup.txt vl vh
.endc
.end
