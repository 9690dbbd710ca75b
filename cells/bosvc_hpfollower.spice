.subckt bosvc_hpfollower IN OUT IB VDD VSS
* every finger is 8 um wide; pmos bias unit 8/2 um at 5 uA (27 C)
* ib diode, 2 units = 10 uA, as in bosvc_zfollower
XMB0 IB IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* split tail, 2 units = 10 uA a side: no dc across the degeneration, so the headroom is the plain pair's
* (vsd 0.38 V at ss_cold with IN at 1.75 V)
XMTA sa IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMTB sb IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* output source, 24 units = 120 uA (93 uA at -40 C): the nmos current stays above 50 uA at the 2 MHz
* peak into 10 pF, which halves the output stage's hd2; its gate on IB follows vdd
XMS OUT IB VDD VDD sg13_hv_pmos w=192u l=2u ng=24 as=38.88p ad=36.48p ps=217.72u pd=201.12u

* input pair, each body on its own source (own nwell); 24/1 um: gm 102 uS at 10 uA with a quarter of
* the 48/2 um pair's gate capacitance (68 fF), whose current through R2 adds hd2 at X2
XM1 n1 IN sa sa sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* inverting input
XM2 nm OUT sb sb sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* degeneration 20 kOhm (77 squares), gm Rs/2 = 1: Gm 50 uS, so the pair steers a quarter of its tail
* at the 2 MHz peak (half in bosvc_zfollower) and its error voltage is mostly linear
XRS sa sb VSS rppd w=2u l=154u
* nmos mirror, output side: 24/4 um as in bosvc_zfollower
XM3 n1 nm VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* nmos mirror, diode side
XM4 nm nm VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* output device, source on VSS: n1 follows OUT above the dominant pole, so its vgs sees no vdd ripple
* 12 fingers 8/0.45 um, gm 1.9 mS at 120 uA: second pole near 30 MHz into 10 pF
XM6 OUT n1 VSS VSS sg13_hv_nmos w=96u l=0.45u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u

* miller compensation
* nulling resistor 4.2 kOhm (16 squares), above 1/gm6 (0.52 kOhm): left-half-plane zero near 35 MHz
XRZ n1 nz VSS rppd w=2u l=32u
* 1.22 pF (28.5 x 28.5 um): unity gain Gm/Cc near 6.3 MHz at tt, 5.6-7.5 MHz over the corners
XCC nz OUT cap_cmim w=28.5u l=28.5u
.ends bosvc_hpfollower
