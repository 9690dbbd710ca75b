bosvc core_lp: LP corner at code 15 of the drawn core alone (first conveyor and control-current mirror)
.param code=15
.include benches/host.inc
.include benches/codepins.inc
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1

* the core
Xidac iref d3 d2 d1 d0 iin x1 r bc ib1 ib2 ib3 vdd 0 bosvc_idac
Xys iin d r vref bc vdd 0 bosvc_ystage
Xyx d x1 bc vdd bosvc_yxmirror
Xr1 x1 vref 0 rppd w=2u l=385.5u
Xzf x1 vlp ib1 vdd 0 bosvc_zfollower
* c1's far plate on vref in place of the second conveyor
Xc1 iin vref cap_cmim w=115.47u l=115.47u
Cllp vlp 0 10p

* the second conveyor's bias sinks, loaded as its followers and buffer would hold them
Rib2 ib2 vdd 100k
Rib3 ib3 vdd 100k

* wire-load estimates between the blocks
Xw1 iin 0 cparasitic c=30f
Xw3 x1 0 cparasitic c=20f
Xw5 d 0 cparasitic c=20f
Xw6 r 0 cparasitic c=10f
Xw7 bc 0 cparasitic c=10f
Xw8 ib1 0 cparasitic c=10f
Xw11 vlp 0 cparasitic c=100f

.nodeset v(iin)={vdd/2} v(x1)={vdd/2} v(vlp)={vdd/2}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 100meg
let zlp = v(vlp) - v(vref)
wrdata core_lp.txt zlp
.endc
.end
