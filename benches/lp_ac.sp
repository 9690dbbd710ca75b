bosvc lp_ac: LP -3 dB corner at code 15 and at code 1, and their ratio; with a DC input {xdc} x Icon
.param code=15 xdc=0
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1
* dc input as a share xdc of each code's Icon, PTAT as Icon is, so that both codes see the same share
Bdc 0 isrc I = {xdc * code * 1e-6} * (temper + 273.15) / 300.15
.control
set wr_singlescale
set wr_vecnames

alterparam code=15
reset
ac dec 40 1k 100meg
let zlp = v(vlp) - v(vref)
wrdata lp_ac_15.txt zlp

alterparam code=1
reset
ac dec 40 1k 100meg
let zlp = v(vlp) - v(vref)
wrdata lp_ac_1.txt zlp
.endc
.end
