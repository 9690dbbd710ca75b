bosvc model block: the Y port against control current, the mirror as its drain load
.param code=15 jy=1 jr=0 cac=1e-18
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Xdut y d r vref bc vdd 0 bosvc_ystage
Vdm d dm 0
Xmir dm x bc vdd bosvc_yxmirror
Vx x 0 {vdd/2}

* ideal control currents, code x 1 uA x T/300.15 K
Vicy y icy 0
Bicy icy 0 I = {code} * 1e-6 * (temper + 273.15) / 300.15
Bicr vdd r I = {code} * 0.25e-6 * (temper + 273.15) / 300.15
Bicb bc 0 I = {code} * 0.25e-6 * (temper + 273.15) / 300.15
Isw y 0 dc 0
Iy 0 y dc 0 ac {jy}
Ir 0 r dc 0 ac {jr}
.nodeset v(y)={vdd/2}

* m1's drain current as a voltage for .noise (1 V a A), y held by cac
Cac y 0 {cac}
Hd nd 0 vdm 1

.control
set wr_singlescale
set wr_vecnames
let code = 1
while code <= 15
  set c = "$&code"
  alterparam code = $c
  alterparam jy = 1
  alterparam jr = 0
  reset
  op
  set icon = "$&i(vicy)"
  echo "ystage_op code=$c icon=$icon vy=$&v(y) vr=$&v(r) vd=$&v(d) vbc=$&v(bc)"
  ac dec 10 1k 100meg
  let yy = 1 / v(y)
  wrdata ystage_ac_{$c}.txt yy
  alterparam jy = 0
  alterparam jr = 1
  reset
  ac lin 1 100 100
  let gr = real(1 / v(r))
  echo "ystage_gr code=$c gr=$&gr"
  let lo = -0.95 * $icon
  let hi = 1.5 * $icon
  let step = $icon / 100
  dc isw $&lo $&hi $&step
  let vy = v(y)
  wrdata ystage_dc_{$c}.txt vy
  let code = code + 1
end
alterparam code = 15
alterparam jy = 1
alterparam jr = 0
alterparam cac = 1
reset
noise v(nd) iy dec 10 10k 1meg
setplot previous
let ind = onoise_spectrum
wrdata ystage_noise.txt ind
.endc
.end
