bosvc idac: the control-current mirror alone, codes 0 to 15
.param code=15
.include benches/iref.inc
.include benches/codepins.inc
Vdd vdd 0 {vdd}
Xdac iref d3 d2 d1 d0 icy icx icr icb ib1 ib2 ib3 vdd 0 bosvc_idac

* outputs held where their receivers hold them, ICX at the low end of X's swing, ICR at the
* replica's gate
Vicy icy 0 {vdd/2}
Vicx icx 0 {vdd/2 - 0.25}
Vicr icr 0 {vdd/2 + 0.8}
Vicb icb 0 {vdd - 1.5}
Vib1 ib1 0 {vdd - 1}
Vib2 ib2 0 {vdd - 1}
Vib3 ib3 0 {vdd - 1}

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  op
  * sinks and the source, each positive in its own direction
  let icyv = -i(vicy)
  let icxv = -i(vicx)
  let icrv = i(vicr)
  let icbv = -i(vicb)
  let irefv = i(viref)
  echo "idac_code $code $&icyv $&icxv $&icrv $&icbv $&irefv"
end
.endc
.end
