bosvc idac: the control-current mirror alone, codes 0 to 15
* Sinks (ICY, ICX, ICB) and the source (ICR) are echoed positive in their own direction.
* bosvc_idac with each output held at the level its receiver gives it at this corner: ICY at VREF,
* ICX at VREF - 0.25 V (the low end of X's swing), ICR at VREF + 0.8 V (the replica's gate), ICB at
* vdd - 1.5 V, IB1..IB3 at vdd - 1 V. For each code the currents are echoed with the measured IREF;
* bosvc.post (idac) holds ICY, ICX, 4 ICR and 4 ICB to code x IREF/5, and code 0 to code 1.
.param code=15
.include benches/iref.inc
.include benches/codepins.inc
Vdd vdd 0 {vdd}
Xdac iref d3 d2 d1 d0 icy icx icr icb ib1 ib2 ib3 vdd 0 bosvc_idac
Vicy icy 0 {vdd/2}
Vicx icx 0 {vdd/2 - 0.25}
Vicr icr 0 {vdd/2 + 0.8}
Vicb icb 0 {vdd - 1.5}
Vib1 ib1 0 {vdd - 1}
Vib2 ib2 0 {vdd - 1}
Vib3 ib3 0 {vdd - 1}
.control
alterparam code=0
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 0 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=1
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 1 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=2
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 2 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=3
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 3 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=4
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 4 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=5
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 5 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=6
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 6 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=7
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 7 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=8
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 8 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=9
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 9 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=10
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 10 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=11
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 11 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=12
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 12 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=13
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 13 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=14
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 14 $&icyv $&icxv $&icrv $&icbv $&irefv"
alterparam code=15
reset
op
let icyv = -i(vicy)
let icxv = -i(vicx)
let icrv = i(vicr)
let icbv = -i(vicb)
let irefv = i(viref)
echo "idac_code 15 $&icyv $&icxv $&icrv $&icbv $&irefv"
.endc
.end
