bosvc shunt: the bench source's 10 MOhm shunt puts no DC into Y (design review R3)
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0
.control
set wr_singlescale
set wr_vecnames

* shunt as the shared sources have it
tran 50n 30u
let elp = v(vlp) - v(vref)
let ex1 = v(xdut.x1) - v(vref)
let r1 = 0.1 / abs(i(vtw1))
wrdata shunt_on.txt elp ex1 r1

* shunt raised to 1 TOhm, as good as removed
alter rsrc = 1e12
tran 50n 30u
let elp = v(vlp) - v(vref)
let ex1 = v(xdut.x1) - v(vref)
let r1 = 0.1 / abs(i(vtw1))
wrdata shunt_off.txt elp ex1 r1
.endc
.end
