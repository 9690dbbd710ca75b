bosvc lp_ac: LP -3 dB corner at code 15 and at code 1, and their ratio; with a DC input {xdc} x Icon
* .ac of VLP - VREF against the input current; the corners are found by bosvc.post from the data.
* Bench lp_ac runs it with no DC (xdc = 0). Bench lp_dc runs the same deck at the ends of the rated
* DC input: M1 carries Icon - I_dc, so the sensed current's DC moves the corner. The DC is a fixed
* share xdc of each code's Icon (PTAT, as Icon is), fed from a bench source beside the AC one; the
* ratio compares both codes at the same share.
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
