bosvc transfer: .ac of both outputs at code 15 and code 4, for the ideal-transfer comparison
* bosvc.post (transfer) compares them with V_LP = -R1 I/(1 + s C1 r_Y) and
* V_HP = -R2 s C1 r_Y I/(1 + s C1 r_Y), with r_Y from the impedance of node Y at 100 Hz (as bench
* ystage reads it), R1 and R2 from their twins and C1 from the model's capacitance at this corner.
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
op
let r1 = 0.1 / abs(i(vtw1))
let r2 = 0.1 / abs(i(vtw2))
let c1 = @c.xdut.xc1.c1[capacitance]
set passives = "r1=$&r1 r2=$&r2 c1=$&c1"
ac lin 1 100 100
let gy = real(1 / v(iin)) - 1e-7
echo "transfer_code15 gy=$&gy $passives"
ac dec 20 1k 100meg
let zlp = v(vlp) - v(vref)
let zhp = v(vhp) - v(vref)
wrdata transfer_15.txt zlp zhp
alterparam code=4
reset
op
let r1 = 0.1 / abs(i(vtw1))
let r2 = 0.1 / abs(i(vtw2))
let c1 = @c.xdut.xc1.c1[capacitance]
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
