.include benches/iref.inc

* the buck's ripple at {frip}: {vrip} peak on the IP's VDD pin (ip.inc) and {vrefrip} peak on VREF,
* in phase (psr_band drives the pin and VREF with ac {acrip} and {acref} instead)
.param vrip=0 vrefrip=0 frip=2meg phase=0 acrip=0 acref=0

* vref buffer, vdd/2 behind 100 ohm (ib_loop sets it low)
Evref vrefc 0 vdd 0 0.5
Vrefrip vrefs vrefc dc 0 ac {acref} sin(0 {vrefrip} {frip} 0 0 {phase})
.param rvref=100
Rvref vrefs vref {rvref}

* input source impedance to vref, and the pin's ammeter
.param rsrc=10meg csrc=1p
Rsrc isrc vref {rsrc}
Csrc isrc vref {csrc}
Vpin isrc iin 0

* twins of r1 and r2, same size and substrate bias: r_twin = 0.1 V / i(vtw1), i(vtw2)
Etw twb 0 vrefs 0 1
Vtw1 tw1 twb 0.1
Xtw1 tw1 twb 0 rppd w=2u l=385.5u
Vtw2 tw2 twb 0.1
Xtw2 tw2 twb 0 rppd w=2u l=385.5u
