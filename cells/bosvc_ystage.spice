.subckt bosvc_ystage Y D R VREF VDD VSS

* tunable y port, body on source
* four 3.3/1 um fingers give gm + gds near 165 uS at 15 uA (IC near 4), and g_Y(15)/g_Y(1) of
* 6.8-7.2 keeps the corner ratio above 6 after the code-15 poles (0.8 um gives less ratio per uS,
* 1.5 um less ratio).
XM1 D R Y Y sg13_hv_nmos w=13.2u l=1u ng=4 as=3.498p ad=2.508p ps=21.92u pd=14.72u

* replica
* one finger of M1 at ICR = Icon/4 takes M1's Vgs, so Y sits on VREF.
XM2 R R VREF VREF sg13_hv_nmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u

* isolated p-wells
* each isolbox is a drawn nBuLay of 8.62 x 8.21 um, two for M1's halves about M2.
XI1A Y VDD VSS isolbox w=8.62u l=8.21u
XI1B Y VDD VSS isolbox w=8.62u l=8.21u
XI2 VREF VDD VSS isolbox w=8.62u l=8.21u
.ends bosvc_ystage
