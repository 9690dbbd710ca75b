.subckt bosvc_yxmirror IN OUT BC VDD

* input side, diode round its cascode
* 48/5 um (240 um2) holds sigma(I4/I3) near 0.2 % at code 15 and 0.6 % at code 1, and Vsg at most
* 1.1 V at code 15 at ss_cold, which leaves M1 at least 0.4 V of Vds at 3.0 V. the mirror pole
* (85 uS on 1.6 pF of gate) sits near 8 MHz, inside the corner budget.
XM3 N3 IN VDD VDD sg13_hv_pmos w=48u l=5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* input cascode, Vsg 0.3 V below M3's
XM3C IN BC N3 VDD sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* output side, equal to the input
* the matched cascodes lift the output resistance far above R1 and hold Vsd(M4) = Vsd(M3), so the
* gain stays 1 whatever the voltage on X.
XM4 N4 IN VDD VDD sg13_hv_pmos w=48u l=5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XM4C OUT BC N4 VDD sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* cascode bias from ICB
* 2/3 um (M3C/36 in W/L at a quarter of its current) gives 0.3 V more Vsg than M3C at code 15 and
* 0.1 V at code 1, so Vsd(M3) follows Icon between M3's saturation voltage and the edge of M3C's.
XM5 BC BC VDD VDD sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bosvc_yxmirror
