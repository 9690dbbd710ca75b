bosvc model block: both Z followers, gain, input admittance, offset and noise into 10 pF
.param ja=1
Vdd vdd 0 {vdd}
Vin1 in1 0 dc {vdd/2} ac {ja}
Vin2 in2 0 dc {vdd/2} ac {ja}
Xlp in1 out1 ib1 vdd 0 bosvc_zfollower
Xhp in2 out2 ib2 vdd 0 bosvc_hpfollower

* ideal bias sinks, 2 x IREF; the adc's 10 pF on each output
Bib1 ib1 0 I = 10e-6 * (temper + 273.15) / 300.15
Bib2 ib2 0 I = 10e-6 * (temper + 273.15) / 300.15
Cl1 out1 0 10p
Cl2 out2 0 10p

.control
set wr_singlescale
set wr_vecnames
op
let vos1 = v(out1) - v(in1)
let vos2 = v(out2) - v(in2)
echo "followers_op vos1=$&vos1 vos2=$&vos2"
ac dec 10 1k 100meg
let a1 = v(out1)
let yin1 = -i(vin1)
let a2 = v(out2)
let yin2 = -i(vin2)
wrdata followers_ac.txt a1 yin1 a2 yin2
noise v(out1) vin1 dec 10 10k 1meg
setplot previous
let vn1 = onoise_spectrum
wrdata followers_noise.txt vn1
.endc
.end
