bosvc top_lp: LP -3 dB corner at code 15 of the whole macro
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 100meg
let zlp = v(vlp) - v(vref)
wrdata top_lp.txt zlp
.endc
.end
