* the supply ripple on the IP's VDD pin alone
Vrip vddip vdd dc 0 ac {acrip} sin(0 {vrip} {frip} 0 0 {phase})

* the IP, each output into 10 pF
Xdut vddip 0 vref iref iin d3 d2 d1 d0 vlp vhp bosvc
Cllp vlp 0 10p
Clhp vhp 0 10p

* first guesses for the operating point, not constraints
.nodeset v(iin)={vdd/2} v(xdut.y2)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2} v(vlp)={vdd/2} v(vhp)={vdd/2}
