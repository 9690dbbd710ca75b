bosvc model block: the Y-to-X mirror's gain and output admittance against control current
.param code=15 ji=1 jo=0
Vdd vdd 0 {vdd}
Xdut in out bc vdd bosvc_yxmirror
Vout out 0 dc {vdd/2} ac {jo}

* ideal input and cascode-bias currents, code x 1 uA x T/300.15 K
Vam in ina 0
Bin ina 0 I = {code} * 1e-6 * (temper + 273.15) / 300.15
Bbc bc 0 I = {code} * 0.25e-6 * (temper + 273.15) / 300.15
Isw in 0 dc 0
Iin in 0 dc 0 ac {ji}

* the output current as a voltage for .noise (1 V a A)
Ho no 0 vout 1

.control
set wr_singlescale
set wr_vecnames
let code = 1
while code <= 15
  set c = "$&code"
  alterparam code = $c
  alterparam ji = 1
  alterparam jo = 0
  reset
  op
  set icon = "$&i(vam)"
  let b1 = i(vout) / $icon
  echo "yxmirror_op code=$c icon=$icon b1=$&b1 vin=$&v(in) vbc=$&v(bc)"
  ac dec 10 1k 100meg
  let b1 = i(vout)
  wrdata yxmirror_b1_{$c}.txt b1
  alterparam ji = 0
  alterparam jo = 1
  reset
  ac dec 10 1k 100meg
  let yout = -i(vout)
  wrdata yxmirror_yout_{$c}.txt yout
  let lo = -0.95 * $icon
  let hi = 1.5 * $icon
  let step = $icon / 100
  dc isw $&lo $&hi $&step
  let iout = i(vout)
  wrdata yxmirror_dc_{$c}.txt iout
  let code = code + 1
end
alterparam code = 15
alterparam ji = 1
alterparam jo = 0
reset
noise v(no) iin dec 10 10k 1meg
setplot previous
let ino = onoise_spectrum
wrdata yxmirror_noise.txt ino
.endc
.end
