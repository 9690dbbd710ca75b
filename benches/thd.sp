bosvc thd: LP THD for a sine of {ipp} peak-to-peak at 100 kHz, at {code}, on a DC share {xdc} of Icon
.param code=15 ipp=5u xdc=0
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 sin(0 {ipp/2} 100k)
* the dc share as in lp_ac, PTAT as Icon is
Bdc 0 isrc I = {xdc * code * 1e-6} * (temper + 273.15) / 300.15

* two cycles to settle, then ten whole cycles for harmonics 2 to 10
.control
set wr_singlescale
set wr_vecnames
tran 10n 120u 0 10n
linearize
let elp = v(vlp) - v(vref)
wrdata thd.txt elp
.endc
.end
