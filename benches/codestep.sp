bosvc codestep: the code pins change from {codea} to {codeb} at 10 us and back at 60 us (design review R8)
.param codea=15 codeb=1

* bits of both codes
.param a0 = {codea - 2*floor(codea/2)}
.param a1 = {floor(codea/2) - 2*floor(codea/4)}
.param a2 = {floor(codea/4) - 2*floor(codea/8)}
.param a3 = {floor(codea/8) - 2*floor(codea/16)}
.param c0 = {codeb - 2*floor(codeb/2)}
.param c1 = {floor(codeb/2) - 2*floor(codeb/4)}
.param c2 = {floor(codeb/4) - 2*floor(codeb/8)}
.param c3 = {floor(codeb/8) - 2*floor(codeb/16)}

.include benches/host.inc
.include benches/ip.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0

* code pins driven here in place of the static ones, 20 ns edges through 1 kOhm
Bd0 d0s 0 V = v(vdd) * ({a0} + ({c0} - {a0}) * (min(1, max(0, (time - 10e-6) / 20e-9)) - min(1, max(0, (time - 60e-6) / 20e-9))))
Rd0 d0s d0 1k
Bd1 d1s 0 V = v(vdd) * ({a1} + ({c1} - {a1}) * (min(1, max(0, (time - 10e-6) / 20e-9)) - min(1, max(0, (time - 60e-6) / 20e-9))))
Rd1 d1s d1 1k
Bd2 d2s 0 V = v(vdd) * ({a2} + ({c2} - {a2}) * (min(1, max(0, (time - 10e-6) / 20e-9)) - min(1, max(0, (time - 60e-6) / 20e-9))))
Rd2 d2s d2 1k
Bd3 d3s 0 V = v(vdd) * ({a3} + ({c3} - {a3}) * (min(1, max(0, (time - 10e-6) / 20e-9)) - min(1, max(0, (time - 60e-6) / 20e-9))))
Rd3 d3s d3 1k

.control
set wr_singlescale
set wr_vecnames
tran 10n 110u 0 20n
let vl = v(vlp)
let vh = v(vhp)
wrdata codestep.txt vl vh
.endc
.end
