bosvc thd: LP THD for a 5 uA peak-to-peak sine at 100 kHz, code 15
* Two cycles to settle, then ten whole cycles written out; bosvc.post takes the harmonics 2 to 10.
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 sin(0 2.5u 100k)
.control
set wr_singlescale
set wr_vecnames
tran 10n 120u 0 10n
linearize
let elp = v(vlp) - v(vref)
wrdata thd.txt elp
.endc
.end
