.subckt bosvc_ystage Y D R VREF BC VDD VSS

* tunable y port, body on source
* four 3.3/1 um fingers give gm + gds near 165 uS at 15 uA (IC near 4), and g_Y(15)/g_Y(1) of
* 6.8-7.2 keeps the corner ratio above 6 after the code-15 poles (0.8 um gives less ratio per uS,
* 1.5 um less ratio).
XM1 dm R Y Y sg13_hv_nmos w=13.2u l=1u ng=4 as=3.498p ad=2.508p ps=21.92u pd=14.72u

* drain cascode, in m1's p-wells
* D follows VDD as the mirror's diode, and M1's gds put that ripple on Y (the outputs' supply
* rejection, 0.5-4 MHz). 20/0.5 um in weak inversion holds dm 0.23 V above Y and leaves itself
* 0.22 V at code 15 and 3.0 V; at 40 um its drain and overlap capacitance on D, which is not
* VDD-referred, cost 4 dB of VLP's rejection at 4 MHz.
XM1C D RC dm Y sg13_hv_nmos w=20u l=0.5u ng=4 as=4.2p ad=3p ps=30.4u pd=17.2u

* replica
* one finger of M1 at ICR = Icon/4 takes M1's Vgs, so Y sits on VREF.
XM2 R R VREF VREF sg13_hv_nmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u

* cascode bias, VREF-referred
* its body on VSS lifts its Vgs above M1C's by the body effect, not by a density ratio whose share
* grows with temperature: 40/1 um at ICB's copy (Icon/4) puts dm 0.23 V above Y at code 15 from
* -40 to 125 C at 3.0 V.
XMB RC RC VREF VSS sg13_hv_nmos w=40u l=1u ng=4 as=8.4p ad=6p ps=50.4u pd=32.4u
* a copy of the mirror's cascode-bias diode (2/3 um on BC)
XMP RC BC VDD VDD sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* isolated p-wells, their NWell rings on VREF
* a ring on VDD put the p-well junction (about 0.1 pF with M1C in the wells) between VDD and Y,
* whose current C1 carried into X2 (VHP -16 dB at 4 MHz); on VREF the junction sits near zero bias.
* M1's two wells each hold a half of M1 and of M1C; M2's holds M2 alone.
XI1A Y VREF VSS isolbox w=12.1u l=9.91u
XI1B Y VREF VSS isolbox w=12.1u l=9.91u
XI2 VREF VREF VSS isolbox w=8.62u l=8.21u
.ends bosvc_ystage
