* bosvc_yxmirror: the Y-to-X current mirror of the first conveyor (gain 1).
* A PMOS wide-swing cascode mirror: the input IN (= D, M1's drain) takes Icon - I_in, the output
* OUT (= X1) gives the same current to R1, ICX and the LP follower.
* M3/M4 carry the matching: W L = 240 um2 each (sigma(I4/I3) ~ 0.2% at code 15 and ~0.6% at
* code 1 by Pelgrom, 4.5 mV/sqrt(WL) and gm/Id of 5 and 14 /V). W/L = 48/5 keeps Vsg(M3) <= 1.1 V
* at code 15 at ss_cold, so D = VDD - Vsg leaves M1 >= 0.4 V of Vds at 3.0 V; the mirror pole
* (gm3 ~ 85 uS on ~1.6 pF of gate) sits near 8 MHz, inside the corner budget.
* M3c/M4c are the cascodes: W/L = 24/1 gives a Vsg ~0.3 V below M3's; they lift the output
* resistance far above R1 (X loading) and hold Vsd(M3) = Vsd(M4), so the gain is 1 without
* depending on X's voltage.
* M5 makes the cascode bias from ICB = Icon/4 sunk at BC: a long PMOS diode whose Vsg is about
* Vsg(M3c) + 0.35 V, so Vsd(M3) ~ 0.35 V: above M3's saturation voltage and below the edge of
* M3c's. It follows Icon, so the margin holds from code 1 to 15.
.subckt bosvc_yxmirror IN OUT BC VDD
* M3: input device, gate at IN (wide-swing: the diode connection goes round the cascode)
XM3 N3 IN VDD VDD sg13_hv_pmos w=48u l=5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* M3c: input cascode, gate at the bias BC
XM3C IN BC N3 VDD sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* M4: output device, equal to M3
XM4 N4 IN VDD VDD sg13_hv_pmos w=48u l=5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* M4c: output cascode, equal to M3c
XM4C OUT BC N4 VDD sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* M5: cascode-bias diode at Icon/4; 2/3 um = M3c/36 in W/L at a quarter of its current: ~0.3 V more Vsg than M3c at code 15, ~0.1 V at code 1
XM5 BC BC VDD VDD sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bosvc_yxmirror
