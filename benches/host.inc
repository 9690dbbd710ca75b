* bosvc bench host: the reference, the input source and the twin resistors around the ip (a deck
* drives node vdd and the input current into node isrc, and places the ip or its core)
.include benches/iref.inc

* vref: host buffer at vdd/2 behind 100 ohm (ib_loop alone sets rvref low)
Evref vrefs 0 vdd 0 0.5
.param rvref=100
Rvref vrefs vref {rvref}

* iin: source impedance returned to vref (no dc into y); vpin is the ammeter of the pin's current
Rsrc isrc vref 10meg
Csrc isrc vref 1p
Vpin isrc iin 0

* twins of r1 and r2, same size and substrate bias: r_twin = 0.1 V / i(vtw1), i(vtw2)
Etw twb 0 vrefs 0 1
Vtw1 tw1 twb 0.1
Xtw1 tw1 twb 0 rppd w=2u l=385.5u
Vtw2 tw2 twb 0.1
Xtw2 tw2 twb 0 rppd w=2u l=385.5u
