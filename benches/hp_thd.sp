bosvc hp_thd: HP THD at the edge of the input range, a 2 MHz sine at code 15
.param code=15 amp=5u
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 sin(0 {amp} 2meg)
.control
set wr_singlescale
set wr_vecnames

* +-5 uA, the range's edge
alterparam amp=5u
reset
tran 1n 4u 2u 1n
linearize
let ehp = v(vhp) - v(vref)
wrdata hp_thd_5.txt ehp

* 5 uA peak-to-peak
alterparam amp=2.5u
reset
tran 1n 4u 2u 1n
linearize
let ehp = v(vhp) - v(vref)
wrdata hp_thd_2p5.txt ehp
.endc
.end
