bosvc model block: the second conveyor's input impedance, current gain and output admittance
.param jy=1 jo=0
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Xdut y2 x2 vref ib3 vdd 0 bosvc_ibuffer
Vx x2 0 dc {vdd/2} ac {jo}

* ideal bias sink, 1 x IREF; the injection into Y2 as c1 gives it
Bib3 ib3 0 I = 5e-6 * (temper + 273.15) / 300.15
Isw 0 y2 dc 0
Iy 0 y2 dc 0 ac {jy}
.nodeset v(y2)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
op
echo "ibuffer_op vy2=$&v(y2) ix=$&i(vx)"
ac dec 10 1k 100meg
let zy2 = v(y2)
let b2 = i(vx)
wrdata ibuffer_ac.txt zy2 b2
noise v(y2) iy dec 10 10k 1meg
setplot previous
let vny2 = onoise_spectrum
wrdata ibuffer_noise.txt vny2
alterparam jy = 0
alterparam jo = 1
reset
ac dec 10 1k 100meg
let yout = -i(vx)
wrdata ibuffer_yout.txt yout
dc isw -30u 30u 0.5u
let ix = i(vx)
wrdata ibuffer_dc.txt ix
.endc
.end
