bosvc offset: input-referred offset current at code 15, input source at zero
* Operating point, then 30 us of transient; the output is averaged over the last 10 us.
* ios = (VREF - VLP) / R1: the input current that the output error stands for (R1 from its twin).
* Also the share of the LP follower: its offset VLP - X1 in place.
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0
.control
set wr_singlescale
set wr_vecnames
tran 50n 30u
let elp = v(vlp) - v(vref)
let ex1 = v(xdut.x1) - v(vref)
let r1 = 0.1 / abs(i(vtw1))
wrdata offset.txt elp ex1 r1
.endc
.end
