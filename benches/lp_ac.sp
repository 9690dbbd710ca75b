bosvc lp_ac: LP -3 dB corner at code 15 and at code 1, and their ratio
* .ac of VLP - VREF against the input current; the corners are found by bosvc.post from the data.
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1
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
