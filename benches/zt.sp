bosvc zt: LP DC transimpedance against R1's own value, at {code}
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
* +0.3 uA and -0.3 uA, each held 20 us, over ten time constants at code 1
Iin 0 isrc dc 0 pwl(0 0 1u 0.3u 21u 0.3u 22u -0.3u 42u -0.3u)
.control
tran 50n 42u
meas tran vp avg v(vlp) from=16u to=21u
meas tran vn avg v(vlp) from=37u to=42u
meas tran itw avg i(vtw1) from=37u to=42u
let zt = (vn - vp) / 0.6e-6
let r1 = 0.1 / abs(itw)
let err_pct = 100 * (zt / r1 - 1)
print zt r1
print err_pct
.endc
.end
