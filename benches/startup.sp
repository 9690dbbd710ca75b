bosvc startup: VDD, VREF, IREF and the code pins ramp from 0 in 20 us
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 pwl(0 0 20u {vdd})

* 1 TOhm from every node to ground: with the isolated p-wells' rings on VREF, Y runs above VREF for a
* moment in the ramp, and the kit's isolbox junction then stopped the step (timestep too small at
* 3.7 us, tt); the shunt carries 3 pA at 3 V.
.option rshunt=1e12
Iin 0 isrc dc 0

* no uic: the ramp starts from the operating point at VDD = 0 (all nodes and the models' inner nodes
* at rest); from uic's zeros the extracted bosvc_ystage stopped at 0.45 ns (timestep too small, vref)
.control
set wr_singlescale
set wr_vecnames
tran 20n 200u 0 50n
let vl = v(vlp)
let vh = v(vhp)
wrdata startup.txt vl vh
.endc
.end
