bosvc power: supply power at code 15, from a transient after settling
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0
.control
tran 100n 40u
* the IP's VDD pin alone, since the host's IREF and VREF come from its own supply
meas tran idd avg i(vdd) from=20u to=40u
meas tran vsup avg v(vdd) from=20u to=40u
let p_mw = -idd * vsup * 1e3
print p_mw
.endc
.end
