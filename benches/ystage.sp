bosvc ystage: the Y port's conductance g_Y against M1's gm, at code 15 and code 1 (design review R2)
* g_Y from the impedance of node Y at 100 Hz (C1 is 80 MOhm there, the source shunt 10 MOhm, which
* is taken out); gm and gds from M1's operating point. With M1's body on its source g_Y = gm + gds;
* a body at VSS would add gmb (about 0.2-0.3 gm).
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1
.control
alterparam code=15
reset
ac lin 1 100 100
let gy = real(1 / v(iin)) - 1e-7
let gy15_us = gy * 1e6
let gm15_us = @n.xdut.xys.xm1.nsg13_hv_nmos[gm] * 1e6
let gy_gm15 = gy15_us / gm15_us
print gy15_us gm15_us gy_gm15
alterparam code=1
reset
ac lin 1 100 100
let gy = real(1 / v(iin)) - 1e-7
let gy1_us = gy * 1e6
let gm1_us = @n.xdut.xys.xm1.nsg13_hv_nmos[gm] * 1e6
let gy_gm1 = gy1_us / gm1_us
print gy1_us gm1_us gy_gm1
.endc
.end
