* bosvc bench host: what surrounds the whole filter in every deck but the code pins (a deck drives
* node vdd and the input current into node isrc itself; benches/sources.inc adds the code pins).
* What a host puts around the IP, each through a real impedance:
* - VREF: vdd/2 from the host's buffer behind 100 Ohm (it sinks the replica current and carries
*   R1's and R2's signal current, both ways).
* - IREF and D3..D0: benches/iref.inc and benches/codepins.inc.
* - IIN: the deck's current source into isrc, with 10 MOhm || 1 pF returned to the VREF pin (Y sits
*   at VREF: no DC into Y); Vpin measures the current that really enters the pin.
* - VLP, VHP: 10 pF each, an ADC's sampling input.
* - Twin rppd resistors of R1's and R2's size, biased at VREF + 0.1 V, give their own values:
*   r_twin = 0.1 V / i(vtw1), i(vtw2).
* - VDD pin: vdd, plus a sine of {vrip} (peak) at 2 MHz and {phase} degrees where a deck or a row
*   sets vrip (a buck's ripple on the IP's supply alone); 0 V otherwise.
* IREF, VREF and the D pins follow vdd, so a supply ramp ramps them all.

.include benches/iref.inc

* the IP, on its own supply pin
.param vrip=0 phase=0
Vrip vddip vdd sin(0 {vrip} 2meg 0 0 {phase})
Xdut vddip 0 vref iref iin d3 d2 d1 d0 vlp vhp bosvc

* VREF: host buffer at vdd/2 behind 100 Ohm
Evref vrefs 0 vdd 0 0.5
* (ib_loop alone sets rvref low: see that deck)
.param rvref=100
Rvref vrefs vref {rvref}

* IIN: source impedance to VREF, and the ammeter of the pin's current
Rsrc isrc vref 10meg
Csrc isrc vref 1p
Vpin isrc iin 0

* first guesses for the operating point: the signal nodes at mid-rail (a guess, not a constraint)
.nodeset v(iin)={vdd/2} v(xdut.y2)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2} v(vlp)={vdd/2} v(vhp)={vdd/2}

* output loads
Cllp vlp 0 10p
Clhp vhp 0 10p

* twin resistors for R1 and R2 (same size and substrate bias as in the IP)
Etw twb 0 vrefs 0 1
Vtw1 tw1 twb 0.1
Xtw1 tw1 twb 0 rppd w=2u l=385.5u
Vtw2 tw2 twb 0.1
Xtw2 tw2 twb 0 rppd w=2u l=385.5u
