.subckt bosvc_ystage Y D R VREF BC VDD VSS

* tunable y port, body on source
* four 3.3/1 um fingers give gm + gds near 165 uS at 15 uA (IC near 4), and g_Y(15)/g_Y(1) of
* 6.8-7.2 keeps the corner ratio above 6 after the code-15 poles (0.8 um gives less ratio per uS,
* 1.5 um less ratio).
XM1 dm R Y Y sg13_hv_nmos w=13.2u l=1u ng=4 as=3.498p ad=2.508p ps=21.92u pd=14.72u

* drain cascode, in m1's p-wells
* D follows VDD as the mirror's diode, and M1's gds put that ripple on Y (the outputs' supply
* rejection, 0.5-4 MHz); 40/0.5 um in weak inversion holds dm 0.2 V above Y and leaves itself
* 0.24 V at code 15, ss_cold.
XM1C D RC dm Y sg13_hv_nmos w=40u l=0.5u ng=4 as=8.4p ad=6p ps=50.4u pd=32.4u

* replica
* one finger of M1 at ICR = Icon/4 takes M1's Vgs, so Y sits on VREF.
XM2 R R VREF VREF sg13_hv_nmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u

* cascode bias, VREF-referred, in m2's p-well
* 2/4 um at ICB's copy (Icon/4) runs about 140 times M1C's density, so RC - Vgs(M1C) puts dm
* near VREF + 0.2 V at every code.
XMB RC RC VREF VREF sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* a copy of the mirror's cascode-bias diode (2/3 um on BC)
XMP RC BC VDD VDD sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* isolated p-wells
* each isolbox is a drawn nBuLay: 12.1 x 14.91 um for each half of M1 with its half of M1C, one
* either side of M2, and 8.86 x 12.36 um for M2 with MB.
XI1A Y VDD VSS isolbox w=12.1u l=14.91u
XI1B Y VDD VSS isolbox w=12.1u l=14.91u
XI2 VREF VDD VSS isolbox w=8.86u l=12.36u
.ends bosvc_ystage
