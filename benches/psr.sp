bosvc psr: supply rejection at 2 MHz, code 4, no input
.param code=4
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0
.control
set wr_singlescale
set wr_vecnames
* 50 mV peak at 2 MHz on the IP's VDD pin alone
alterparam vrip=0.05
reset
tran 2n 20u 0 2n
linearize
let elp = v(vlp) - v(vref)
let ehp = v(vhp) - v(vref)
let ex1 = v(xdut.x1) - v(vref)
let ex2 = v(xdut.x2) - v(vref)
let esup = v(vddip) - v(vdd)
wrdata psr.txt elp ehp ex1 ex2 esup
.endc
.end
