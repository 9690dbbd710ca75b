* bosvc_ystage: the tunable Y port of the first conveyor.
* M1 is a common-gate NMOS: source at Y (the filter input), drain at D (the Y-to-X mirror's input).
* Its input resistance r_Y = 1/(gm1 + gds1) sets the filter corner with C1; the control current
* ICY = Icon sunk from Y sets gm1. M2 is a diode-connected replica at 1/4 of M1's width, fed
* ICR = Icon/4 at R from VREF, so both run at one current density and Y sits at VREF.
* Each device sits in its own isolbox with its body tied to its own source: no body effect, so
* r_Y = 1/(gm + gds) and not 1/(gm + gmb + gds), and M1 and M2 see equal Vsb = 0.
* Sizes (27 C, 15 uA at code 15, from a sweep of one device at each corner, PTAT current):
*   W/L = 13.2/1 gives gm1 + gds1 ~ 165 uS at tt (about 157 at ss_cold, 167 at ff_hot), IC ~ 4,
*   and g_Y(code 15)/g_Y(code 1) ~ 6.8-7.2: the corner ratio row is >= 6 after the code-15 poles.
*   L = 1 um: at 0.8 um the same gm gives a lower ratio per uS; at 1.5 um the ratio drops.
*   Four fingers of 3.3 um so that M2 is one finger of the same shape (ratio exact in layout).
* Ports: Y input node (at VREF), D drain to the mirror, R replica gate/drain (ICR pushed in),
*   VREF mid-rail (sinks ICR), VDD (isolbox n-wells), VSS (substrate).
.subckt bosvc_ystage Y D R VREF VDD VSS
* M1: common gate, body = source (Y) in its isolbox; 4 x 3.3 um / 1 um
XM1 D R Y Y sg13_hv_nmos w=13.2u l=1u ng=4 as=3.498p ad=2.508p ps=21.92u pd=14.72u
* M1's isolated p-well (= Y) in a deep n-well tied to VDD; 12 x 9 um encloses 4 fingers with the
* isolation ring; its p-well/n-well junction loads Y with tens of fF (counted in C_Y)
XI1 Y VDD VSS isolbox w=12u l=9u
* M2: diode replica, 1 x 3.3 um / 1 um = M1/4, at ICR = Icon/4: same Vgs as M1, so Y = VREF
XM2 R R VREF VREF sg13_hv_nmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u
* M2's isolated p-well (= VREF)
XI2 VREF VDD VSS isolbox w=7u l=7u
.ends bosvc_ystage
