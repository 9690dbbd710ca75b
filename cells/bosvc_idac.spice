.subckt bosvc_idac IREF D3 D2 D1 D0 ICY ICX ICR ICB IB1 IB2 IB3 VDD VSS

* reference, 5 units of IREF/5
* a 6/9 um unit at 1 uA runs at gm/Id 9.2 (vdss 0.19 V), and its 54 um2 holds a unit's mismatch
* near 0.9 % (0.95 mV).
XMR nA IREF VSS VSS sg13_hv_nmos w=30u l=9u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
* 4/1 um a unit in weak inversion (gm/Id 19, vdss 0.12 V) lets VC hold Vds(MR) at 0.28 V (tt), the
* same as every dac and IB unit.
XMCR IREF VC nA VSS sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

* cascode biases VC and VCN
* left without a cascode so that the bias starts with IREF alone.
XMBN PB IREF VSS VSS sg13_hv_nmos w=6u l=9u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPB PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB2 VC PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB3 VCN PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1.4/10 um sets VC near 1.0 V, so the unit Vds of 0.28, 0.24 and 0.35 V (tt, ss_cold, ff_hot)
* stays above vdss (0.19, 0.16 and 0.24 V).
XMVC VC VC VSS VSS sg13_hv_nmos w=1.4u l=10u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* 0.55/11 um sets VCN near 1.29 V (tt), so Vds(MN1) of 0.50, 0.42 and 0.64 V stays above vdss
* (0.34, 0.29 and 0.43 V).
XMVCN VCN VCN VSS VSS sg13_hv_nmos w=0.55u l=11u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u

* dac, 1 unit
XMU0 nA0 IREF VSS VSS sg13_hv_nmos w=6u l=9u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC0 nB0 VC nA0 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the 2/1 um switches drop 0.04 V at 8 uA (tt), and their 1 um length keeps the off-leakage small
* at 125 C (code 0 within 0.3 % at ff_hot).
XMS0 SUM2 D0 nB0 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clamp switch, on at code 0
XMS0B SUM2 CLR nB0 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dac, 2 units
XMU1 nA1 IREF VSS VSS sg13_hv_nmos w=12u l=9u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMC1 nB1 VC nA1 VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS1 SUM2 D1 nB1 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dac, 4 units
XMU2 nA2 IREF VSS VSS sg13_hv_nmos w=24u l=9u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMC2 nB2 VC nA2 VSS sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMS2 SUM2 D2 nB2 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dac, 8 units
XMU3 nA3 IREF VSS VSS sg13_hv_nmos w=48u l=9u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMC3 nB3 VC nA3 VSS sg13_hv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMS3 SUM2 D3 nB3 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code-0 clamp, CLR = NOR3(D3, D2, D1)
XMNR3 CLR D3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR2 CLR D2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR1 CLR D1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR3 nR3 D3 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2 nR2 D2 nR3 VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR1 CLR D1 nR2 VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos stacked diode, 480 um2
XMP1 SUM SUM VDD VDD sg13_hv_pmos w=60u l=8u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
* with its body on its own source (own n-well) the 10/1 um half takes Vsg 0.78 V (tt), which leaves
* SUM2 at 1.05 V at ss_cold against the 0.36 V that a dac branch needs.
XMP1C SUM2 SUM2 SUM SUM sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* stack bypass
* the dac's drains hold SUM2 to VSS, so as SUM2 follows VDD their current came out of the stack and
* every copy (ICY, ICX, ICR) carried the supply ripple; 5 pF to VDD carries it instead.
XCB SUM2 VDD cap_cmim w=57.74u l=57.74u
* mirror, a copy of the stack
XMP2 nP2 SUM VDD VDD sg13_hv_pmos w=60u l=8u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMPC2 N SUM2 nP2 nP2 sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* ICR, one finger of MP1
* no cascode, so that it stays saturated at 0.6 V of Vsd (vdss 0.22-0.36 V), with 4 ICR within
* -0.2 % of Icon at the pin held at VDD - 0.6 V.
XMPR ICR SUM VDD VDD sg13_hv_pmos w=15u l=8u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* nmos cascoded diode
* four 7.5/16 um fingers in strong inversion (gm/Id 4.8 at 15 uA) hold each sink's own noise to
* 1.0 pA/rtHz at 100 kHz (tt), and 480 um2 gives sigma(ICY/ICX) 0.25 % in 40 fixed-seed samples.
XMN1 nN1 N VSS VSS sg13_hv_nmos w=30u l=16u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMCN1 N VCN nN1 VSS sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* output sinks ICY and ICX
XMY nY N VSS VSS sg13_hv_nmos w=30u l=16u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMCY ICY VCN nY VSS sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMX nX N VSS VSS sg13_hv_nmos w=30u l=16u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMCX ICX VCN nX VSS sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* ICB, one finger of MN1
* no cascode, so that it stays saturated down to 0.6 V (vdss 0.43 V at ff_hot). its larger Vds
* gives +0.55 to +1.13 % with the pin at VDD - 1.5 V over the corners, up to +1.7 % at ff and -40 C.
XMB ICB N VSS VSS sg13_hv_nmos w=7.5u l=16u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* fixed biases, 2, 2 and 1 IREF
XMIB1 nIB1 IREF VSS VSS sg13_hv_nmos w=60u l=9u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XMCIB1 IB1 VC nIB1 VSS sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMIB2 nIB2 IREF VSS VSS sg13_hv_nmos w=60u l=9u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XMCIB2 IB2 VC nIB2 VSS sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMIB3 nIB3 IREF VSS VSS sg13_hv_nmos w=30u l=9u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
XMCIB3 IB3 VC nIB3 VSS sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

.ends bosvc_idac
