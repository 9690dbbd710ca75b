bosvc overload: the input at twice its class-A range for 20 us, then back to zero (design review R8)
.param code=15 pol=1
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0
* twice min(0.8 Icon, 5 uA) from 5 to 25 us, 100 ns edges
Bov 0 isrc I = {pol} * 2 * min(0.8 * {code} * 1e-6 * (temper + 273.15) / 300.15, 5e-6) * (min(1, max(0, (time - 5e-6) / 100e-9)) - min(1, max(0, (time - 25e-6) / 100e-9)))
.control
set wr_singlescale
set wr_vecnames
tran 10n 80u 0 20n
let vl = v(vlp)
let vh = v(vhp)
wrdata overload.txt vl vh
.endc
.end
