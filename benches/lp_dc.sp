bosvc lp_dc: LP corner at code 15 and code 1 with a DC input current, I_dc = {xdc} x Icon(code)
* M1 carries Icon - I_dc, so the sensed current's DC moves the corner. The DC is a fixed share xdc
* of each code's Icon (PTAT, as Icon is), fed from the bench source beside the AC one. The corners
* and their ratio (both codes at the same share) are found by bosvc.post as in lp_ac.
.param code=15 xdc=0
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1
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
