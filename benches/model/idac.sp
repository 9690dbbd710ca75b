bosvc model block: the control-current mirror's outputs against code, port admittances and noise
.param code=15 jy=0 jx=0
.include benches/iref.inc
.include benches/codepins.inc
Vdd vdd 0 {vdd}
Xdut iref d3 d2 d1 d0 icy icx icr icb ib1 ib2 ib3 vdd 0 bosvc_idac

* outputs held near their voltages in the filter
Vicy icy 0 dc {vdd/2} ac {jy}
Vicx icx 0 dc {vdd/2} ac {jx}
Vicr icr 0 {vdd/2 + 0.75}
Vicb icb 0 {vdd - 1.2}
Vib1 ib1 0 {vdd - 0.95}
Vib2 ib2 0 {vdd - 0.95}
Vib3 ib3 0 {vdd - 0.95}

* icy - icx as a voltage for .noise (1 V a A); the reference's noise cancels in it
Hy ny 0 vicy 1
Hx nx 0 vicx 1

.control
set wr_singlescale
set wr_vecnames
let code = 1
while code <= 15
  set c = "$&code"
  alterparam code = $c
  alterparam jy = 1
  alterparam jx = 0
  reset
  op
  echo "idac_op code=$c icy=$&i(vicy) icx=$&i(vicx) icr=$&i(vicr) icb=$&i(vicb)"
  ac dec 10 1k 100meg
  let yicy = i(vicy)
  wrdata idac_yicy_{$c}.txt yicy
  alterparam jy = 0
  alterparam jx = 1
  reset
  ac dec 10 1k 100meg
  let yicx = i(vicx)
  wrdata idac_yicx_{$c}.txt yicx
  let code = code + 1
end
alterparam code = 15
reset
noise v(ny, nx) vicy dec 10 10k 1meg
setplot previous
let inxy = onoise_spectrum
wrdata idac_noise.txt inxy
.endc
.end
