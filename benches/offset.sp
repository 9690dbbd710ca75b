bosvc offset: input-referred offset current at code 15, input source at zero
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
* the LP follower's share, VLP - X1 in place
let ex1 = v(xdut.x1) - v(vref)
let ehp = v(vhp) - v(vref)
let r1 = 0.1 / abs(i(vtw1))
wrdata offset.txt elp ex1 ehp r1
.endc
.end
