.subckt bosvc_zfollower IN OUT IB VDD VSS

* pmos bias, 8/2 um units of 5 uA
* the IB diode (two units) takes Vsg 0.94 V at tt, which leaves the idac's sink 2.4 V.
XMB0 IB IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* tail, 20 uA
XMT tail IB VDD VDD sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* output source, 80 uA
* its gate on IB follows VDD, so ripple reaches OUT only through its gds and cdb.
XMS OUT IB VDD VDD sg13_hv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* input pair, bodies on the tail
* 48/2 um (96 um2) gives the pair 0.65 mV sigma.
XM1 n1 IN tail tail sg13_hv_pmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
XM2 nm OUT tail tail sg13_hv_pmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

* nmos mirror
* 24/4 um (96 um2) gives 0.9 mV of referred sigma, and gm 90 uS below gm1 (100 uS) keeps its noise
* share down.
XM3 n1 nm VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XM4 nm nm VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* output device, source on VSS
* n1 follows OUT above the dominant pole, so vgs sees no vdd ripple. eight 8/0.45 um fingers give
* gm 1.28 mS at 80 uA and a second pole near 20 MHz into 10 pF.
XM6 OUT n1 VSS VSS sg13_hv_nmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* miller compensation
* nulling resistor, 4.2 kOhm
XRZ n1 nz VSS rppd w=2u l=32u
* 2.90 pF (44 um square, bottom plate on OUT) sets the unity gain gm1/Cc near 5.5 MHz, since a
* faster follower lifts the code-15 LP corner past 1.4 MHz at ff cold.
XCC nz OUT cap_cmim w=44u l=44u
.ends bosvc_zfollower
