* bosvc_idac - binary-weighted control-current mirror, code-0 clamp and fixed biases
* sg13_hv devices only. No ideal element.
*
* Ports
*   IREF  in   PTAT reference current pushed into the pin (5 uA x T/300.15 K); ends in the
*              cascoded diode XMR/XMCR (gate of XMR on the pin), about 0.66-0.82 V
*   D3..D0 in  static code, 0 or VDD (3.3 V CMOS levels); drive HV switch gates and a NOR3
*   ICY   out  sinks Icon = max(code,1) x IREF/5, NMOS cascode, pin at VREF
*   ICX   out  sinks Icon, matched to ICY, pin at VREF +-0.25 V
*   ICR   out  sources Icon/4, single PMOS, pin up to VDD-0.6 V
*   ICB   out  sinks Icon/4, single long NMOS, pin about VDD-1.5 V, saturated down to 0.6 V
*   IB1, IB2 out  sink 2 x IREF each, NMOS cascode, saturated down to 0.6 V
*   IB3   out  sinks 1 x IREF, NMOS cascode, saturated down to 0.6 V
*   VDD, VSS   3.0-3.6 V supply
*
* Signal chain: IREF -> XMR (5 units) -> DAC branches of 1, 2, 4, 8 units (one device per
* branch, own W, so mismatch is drawn per branch), each cascoded at VC and switched by its D pin
* -> summed current Icon into the PMOS stacked diode XMP1/XMP1C -> XMP2/XMPC2 (Vsd of XMP2 equals
* Vsd of XMP1) -> NMOS cascoded diode XMN1/XMCN1 -> matched sinks XMY/XMCY and XMX/XMCX.
* DAC errors and noise are common to ICY and ICX and cancel in ICY - ICX.
* Code 0: NOR3(D3,D2,D1) = 1 turns on a second switch XMS0B on the unit branch, so code 0
* draws exactly the code-1 current.
* Unit = IREF/5 = 1 uA at 27 C. Internal supply current at code 15, 27 C: 33 uA
* (Icon twice plus three 1 uA bias branches), besides IREF and the output currents.
*
* Figures below are from the block bench (ngspice, tt / ss_cold / ff_hot, code 15 unless said).
* Junction geometry: ng=1 as=ad=W x 0.34u, ps=pd=2(W+0.34u); ng>1 from the kit's own
* formulas (z1=0.34u, z2=0.38u).

.subckt bosvc_idac IREF D3 D2 D1 D0 ICY ICX ICR ICB IB1 IB2 IB3 VDD VSS

*------------------------------------------------------------------ reference
* unit finger 6u/9u (W/L 0.67) at 1 uA: gm/Id 9.2, vdss 0.19 V; 54 um2 a unit
* (Pelgrom 0.95 mV, about 0.9% a unit); 5 fingers carry IREF
XMR nA IREF VSS VSS sg13_hv_nmos w=30u l=9u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
* cascode finger 4u/1u a unit: weak inversion (gm/Id 19), vdss 0.12 V; gate VC sets Vds(XMR)
* 0.28 V (tt), the same as every DAC and IB unit
XMCR IREF VC nA VSS sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

*------------------------------------------------------------------ cascode biases VC, VCN
* one unit (1 uA) into a PMOS diode; left uncascoded so that the bias starts with IREF alone
XMBN PB IREF VSS VSS sg13_hv_nmos w=6u l=9u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* PMOS 4u/4u diode and two copies, 1 uA each
XMPB PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB2 VC PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB3 VCN PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* VC diode 1.4u/10u: VC 1.00 V (tt), 1.03 V (ss_cold), 0.99 V (ff_hot); unit Vds 0.28/0.24/0.35 V
* against vdss 0.19/0.16/0.24 V
XMVC VC VC VSS VSS sg13_hv_nmos w=1.4u l=10u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* VCN diode 0.55u/11u: VCN 1.29 V (tt); Vds(XMN1) 0.50/0.42/0.64 V against vdss 0.34/0.29/0.43 V
XMVCN VCN VCN VSS VSS sg13_hv_nmos w=0.55u l=11u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u

*------------------------------------------------------------------ DAC: 1, 2, 4, 8 units
* mirror: n fingers of the unit; cascode: n fingers of 4u/1u at VC; switch 2u/1u in triode
* (0.04 V at 8 uA, tt), L = 1 um keeps its off-leakage small at 125 C (code 0 within 0.3% at ff_hot)
XMU0 nA0 IREF VSS VSS sg13_hv_nmos w=6u l=9u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC0 nB0 VC nA0 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0 SUM2 D0 nB0 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clamp switch: on when D3 = D2 = D1 = 0, in parallel with XMS0
XMS0B SUM2 CLR nB0 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU1 nA1 IREF VSS VSS sg13_hv_nmos w=12u l=9u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMC1 nB1 VC nA1 VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS1 SUM2 D1 nB1 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU2 nA2 IREF VSS VSS sg13_hv_nmos w=24u l=9u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMC2 nB2 VC nA2 VSS sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMS2 SUM2 D2 nB2 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3 nA3 IREF VSS VSS sg13_hv_nmos w=48u l=9u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMC3 nB3 VC nA3 VSS sg13_hv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMS3 SUM2 D3 nB3 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*------------------------------------------------------------------ code-0 clamp: CLR = NOR3(D3,D2,D1)
* static gate, small devices: NMOS 1u/0.45u in parallel, PMOS 1u/0.4u in series
XMNR3 CLR D3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR2 CLR D2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR1 CLR D1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR3 nR3 D3 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2 nR2 D2 nR3 VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR1 CLR D1 nR2 VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------ PMOS stacked diode and mirror
* 4 x 15u/8u: gm/Id 5.0 at 15 uA (tt), 480 um2; Vsg 1.04 V (tt)
XMP1 SUM SUM VDD VDD sg13_hv_pmos w=60u l=8u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
* 4 x 10u/1u, body to its own source (own n-well): Vsg 0.78 V (tt); SUM2 1.05 V at ss_cold against
* the 0.36 V a DAC branch needs (unit Vds 0.24 V + cascode vdss 0.10 V + switch 0.02 V)
XMP1C SUM2 SUM2 SUM SUM sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* copy of XMP1/XMP1C: Vsd(XMP2) = Vsd(XMP1) at every code and corner
XMP2 nP2 SUM VDD VDD sg13_hv_pmos w=60u l=8u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMPC2 N SUM2 nP2 nP2 sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* ICR: one finger of XMP1 -> Icon/4; vdss 0.27/0.22/0.36 V, so saturated at Vsd 0.6 V;
* 4 x ICR within -0.2% of Icon at the pin held at VDD-0.6 V
XMPR ICR SUM VDD VDD sg13_hv_pmos w=15u l=8u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

*------------------------------------------------------------------ NMOS cascoded diode and output sinks
* 4 x 7.5u/16u: strong inversion, gm/Id 4.8 at 15 uA; own noise of each sink 1.0 pA/rtHz at
* 100 kHz (tt); 480 um2: Pelgrom 0.15% a device, sigma(ICY/ICX) 0.25% in 40 fixed-seed samples
XMN1 nN1 N VSS VSS sg13_hv_nmos w=30u l=16u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* cascodes 4 x 12u/1u at VCN: weak inversion, vdss 0.13 V; r_out 540-660 Mohm at ICY and ICX
XMCN1 N VCN nN1 VSS sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMY nY N VSS VSS sg13_hv_nmos w=30u l=16u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMCY ICY VCN nY VSS sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMX nX N VSS VSS sg13_hv_nmos w=30u l=16u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMCX ICX VCN nX VSS sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* ICB: one finger of XMN1 -> Icon/4, no cascode so that it stays saturated at 0.6 V
* (vdss 0.43 V at ff_hot); its larger Vds gives +0.55..+1.13% at the pin held at VDD-1.5 V
* (tt, ss_cold, ff_hot), up to +1.7% at ff and -40 C
XMB ICB N VSS VSS sg13_hv_nmos w=7.5u l=16u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

*------------------------------------------------------------------ fixed biases from the reference
* IB1, IB2: 10 units (2 x IREF) each; IB3: 5 units (1 x IREF); cascodes at VC (unit Vds equal
* to XMR's); current within 0.1% of its value at VDD-1 V down to 0.54 V on the pin (ff_hot)
XMIB1 nIB1 IREF VSS VSS sg13_hv_nmos w=60u l=9u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XMCIB1 IB1 VC nIB1 VSS sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMIB2 nIB2 IREF VSS VSS sg13_hv_nmos w=60u l=9u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XMCIB2 IB2 VC nIB2 VSS sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMIB3 nIB3 IREF VSS VSS sg13_hv_nmos w=30u l=9u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
XMCIB3 IB3 VC nIB3 VSS sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

.ends bosvc_idac
