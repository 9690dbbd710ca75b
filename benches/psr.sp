bosvc psr: supply rejection at 2 MHz, and the buck function with 50 mV of ripple on VDD, code 4
* 50 mV (peak) at 2 MHz on the IP's VDD pin alone (VREF, IREF and the code pins on the clean supply).
* First with no input: each output's ripple over the pin's ripple, and X1's and X2's. Then the buck's
* sensed current (as in the buck deck) at four phases of the ripple; bosvc.post takes the buck figures
* of each and prints the extremes.
.param code=4 ibuck=0
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0
Btri 0 isrc I = {ibuck} * (1e-6 + 1e-6 * (2 / pi) * asin(sin(2 * pi * 2e6 * time)))
.control
set wr_singlescale
set wr_vecnames
alterparam vrip=0.05
alterparam ibuck=0
reset
tran 2n 20u 0 2n
linearize
let elp = v(vlp) - v(vref)
let ehp = v(vhp) - v(vref)
let ex1 = v(xdut.x1) - v(vref)
let ex2 = v(xdut.x2) - v(vref)
let esup = v(vddip) - v(vdd)
wrdata psr.txt elp ehp ex1 ex2 esup
alterparam ibuck=1
foreach deg 0 90 180 270
  alterparam phase=$deg
  reset
  tran 2n 20u 0 2n
  linearize
  let elp = v(vlp) - v(vref)
  let ehp = v(vhp) - v(vref)
  let ipin = i(vpin)
  let r1 = 0.1 / abs(i(vtw1))
  let r2 = 0.1 / abs(i(vtw2))
  wrdata buck50_{$deg}.txt elp ehp ipin r1 r2
end
.endc
.end
