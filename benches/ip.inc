* bosvc bench: the whole ip in its host, each output into 10 pF (an adc's sampling input)
* the ip's vdd pin is vdd plus a sine of {vrip} (peak) at 2 MHz and {phase} degrees where a deck or
* a row sets vrip (a buck's ripple on the ip's supply alone); vref, iref and the code pins stay clean
.param vrip=0 phase=0
Vrip vddip vdd sin(0 {vrip} 2meg 0 0 {phase})
Xdut vddip 0 vref iref iin d3 d2 d1 d0 vlp vhp bosvc
Cllp vlp 0 10p
Clhp vhp 0 10p

* first guesses for the operating point, not constraints
.nodeset v(iin)={vdd/2} v(xdut.y2)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2} v(vlp)={vdd/2} v(vhp)={vdd/2}
