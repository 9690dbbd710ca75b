.subckt bosvc_hpfollower IN OUT IB VDD VSS

* pmos bias, 8/2 um units of 5 uA
XMB0 IB IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* split tail
* two units a side keep dc out of the degeneration, so the headroom is the plain pair's (vsd 0.38 V
* at ss_cold with IN at 1.75 V).
XMTA sa IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMTB sb IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* output source
* 24 units (120 uA, 93 uA at -40 C) keep the nmos above 50 uA at the 2 MHz peak into 10 pF, which
* halves the output stage's hd2.
XMS OUT IB VDD VDD sg13_hv_pmos w=192u l=2u ng=24 as=38.88p ad=36.48p ps=217.72u pd=201.12u

* degenerated input pair
* 24/1 um gives gm 102 uS at 10 uA with a quarter of a 48/2 um pair's gate capacitance (68 fF),
* whose current through R2 adds hd2 at X2.
XM1 n1 IN sa sa sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XM2 nm OUT sb sb sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* 20 kOhm (77 squares) sets gm Rs/2 = 1, so the pair steers a quarter of its tail at the 2 MHz peak
* (half in bosvc_zfollower) and its error voltage stays mostly linear.
XRS sa sb VSS rppd w=2u l=154u

* nmos mirror
XM3 n1 nm VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XM4 nm nm VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* output device, source on VSS
* twelve 8/0.45 um fingers give gm 1.9 mS at 120 uA and a second pole near 30 MHz into 10 pF.
XM6 OUT n1 VSS VSS sg13_hv_nmos w=96u l=0.45u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u

* miller compensation
* nulling resistor, 4.2 kOhm
XRZ n1 nz VSS rppd w=2u l=32u
* 1.22 pF (28.5 um square) sets the unity gain Gm/Cc near 6.3 MHz at tt, 5.6-7.5 MHz over the
* corners.
XCC nz OUT cap_cmim w=28.5u l=28.5u
.ends bosvc_hpfollower
