bosvc transfer: .ac of both outputs at code 15 and code 4, for the ideal-transfer comparison
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames

* code 15
alterparam code=15
reset
op
let r1 = 0.1 / abs(i(vtw1))
let r2 = 0.1 / abs(i(vtw2))
* c1, four mim squares, as the model gives it at this corner
let c1 = @c.xdut.xc1a.c1[capacitance] + @c.xdut.xc1b.c1[capacitance] + @c.xdut.xc1c.c1[capacitance] + @c.xdut.xc1d.c1[capacitance]
set passives = "r1=$&r1 r2=$&r2 c1=$&c1"
* g_Y at 100 Hz less the source's 10 MOhm shunt, as bench ystage reads it
ac lin 1 100 100
let gy = real(1 / v(iin)) - 1e-7
echo "transfer_code15 gy=$&gy $passives"
ac dec 20 1k 100meg
let zlp = v(vlp) - v(vref)
let zhp = v(vhp) - v(vref)
wrdata transfer_15.txt zlp zhp

* code 4
alterparam code=4
reset
op
let r1 = 0.1 / abs(i(vtw1))
let r2 = 0.1 / abs(i(vtw2))
let c1 = @c.xdut.xc1a.c1[capacitance] + @c.xdut.xc1b.c1[capacitance] + @c.xdut.xc1c.c1[capacitance] + @c.xdut.xc1d.c1[capacitance]
set passives = "r1=$&r1 r2=$&r2 c1=$&c1"
ac lin 1 100 100
let gy = real(1 / v(iin)) - 1e-7
echo "transfer_code4 gy=$&gy $passives"
ac dec 20 1k 100meg
let zlp = v(vlp) - v(vref)
let zhp = v(vhp) - v(vref)
wrdata transfer_4.txt zlp zhp
.endc
.end
