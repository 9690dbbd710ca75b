bosvc ystage: the Y port's conductance against its replica's, at code 15 and code 1 (design review R2)
.param code=15 jy=1 jr=0
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac {jy}
Ir 0 xdut.r dc 0 ac {jr}
.control

* code 15
alterparam code=15
alterparam jy=1
alterparam jr=0
reset
* g_Y at 100 Hz, where c1 is 80 MOhm, less the source's 10 MOhm shunt
ac lin 1 100 100
let gy15_us = (real(1 / v(iin)) - 1e-7) * 1e6
* kept in a variable, since the next run starts a new plot
set gy15 = "$&gy15_us"
alterparam jy=0
alterparam jr=1
reset
* M2 is one of M1's four fingers at a quarter of its current, so 4 g_R stands for gm1 + gds1
ac lin 1 100 100
let gr15_us = real(1 / v(xdut.r)) * 1e6
let gy15_us = $gy15
let gy_gm15 = gy15_us / (4 * gr15_us)
print gy15_us gr15_us gy_gm15

* code 1
alterparam code=1
alterparam jy=1
alterparam jr=0
reset
ac lin 1 100 100
let gy1_us = (real(1 / v(iin)) - 1e-7) * 1e6
set gy1 = "$&gy1_us"
alterparam jy=0
alterparam jr=1
reset
ac lin 1 100 100
let gr1_us = real(1 / v(xdut.r)) * 1e6
let gy1_us = $gy1
let gy_gm1 = gy1_us / (4 * gr1_us)
print gy1_us gr1_us gy_gm1
.endc
.end
