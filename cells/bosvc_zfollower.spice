* bosvc_zfollower: X-to-Z unity voltage follower (used twice: LP and HP outputs).
* Two-stage amplifier tied as a follower: NMOS input pair with a PMOS mirror load, PMOS
* common-source output device (gate net n1) against an NMOS current sink, Miller capacitor
* from n1 to OUT through a nulling rppd. Inverting input (M2 gate) is OUT. No level shift.
* Ports:
*   IN   high-impedance X node, 1.25-2.05 V (VREF +-0.25 V); loads it with gate capacitance only
*   OUT  follower output, drives 10 pF (+0.1 pF wire) to ground
*   IB   bias: the idac sinks 10 uA x T/300.15 K out of this pin; MB0 is its PMOS diode to VDD
*   VDD  3.0-3.6 V;  VSS  ground
* Bias, from IB (I_IB = 10 uA at 27 C): nb branch 2.5 uA, tail 13.75 uA, output 80 uA;
* 113 uA from VDD at tt, 3.3 V, 27 C, IB branch included (block bench, transient and .op).
* Loop, block bench while designing (two injections at OUT and n1, which also break the output
* device's local loop through CC): 62-67 deg into 10.1 pF at tt, ss_cold, ff_hot, IN at 1.25 V, VREF,
* VREF+0.25 V; closed-loop -3 dB 6.4-9.9 MHz (ideal source on IN). In place (bench zf_loop,
* T = H/(1 - H) at unity feedback): 72-78 deg, unity-gain frequency 5.2-7.0 MHz.
* Offset: hand estimate sigma 1.75 mV (pair 1.43 mV, mirror 1.0 mV with gm3 = gm1);
* 40 mismatch samples (tt, seeds 1-40): mean 0.38 mV, sigma 2.1 mV.
.subckt bosvc_zfollower IN OUT IB VDD VSS
* IB diode, 10 uA: L = 2 um with MB1 for a 4:1 ratio that matches; Vsg 0.94 V at tt leaves the idac sink 2.4 V
XMB0 IB IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 1/4 of MB0: 2.5 uA into the NMOS bias diode (small, to save supply current)
XMB1 nb IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS bias diode, 2.5 uA, unit of the tail and sink mirrors (W/L 4 at L 2 um: Vdsat 0.12-0.19 V)
XMB2 nb nb VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* tail, 5.5 units = 13.75 uA; Vds >= 0.39 V against Vdsat 0.12 V at ss_cold with IN at 1.25 V
XMT tail nb VSS VSS sg13_hv_nmos w=44u l=2u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u
* output sink, 32 units = 80 uA: sets gm of M6 (1.17 mS at tt) for the second pole against 10 pF
XMS OUT nb VSS VSS sg13_hv_nmos w=256u l=2u ng=16 as=53.44p ad=48.64p ps=294.7u pd=262.1u
* input pair, IN side: W L = 48 um2 for 1.43 mV pair sigma; L 2 um keeps Cgd/Cgb small (IN ~0.05 pF at 1 MHz)
XM1 n1 IN tail VSS sg13_hv_nmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* input pair, OUT side (inverting input tied to OUT)
XM2 nm OUT tail VSS sg13_hv_nmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* mirror load, output side: W/L 40 at 6.9 uA is the current density of M6 (460 at 80 uA), so n1
* rests at M6's Vsg and the systematic offset stays <= 0.4 mV; W L = 40 um2 for 1.0 mV referred sigma
XM3 n1 nm VDD VDD sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
* mirror load, diode side
XM4 nm nm VDD VDD sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
* output device: PMOS Lmin 0.4 um, W/L 460 in moderate inversion (gm/Id 14) for gm with least Cgs on n1
XM6 OUT n1 VDD VDD sg13_hv_pmos w=184u l=0.4u ng=10 as=40.48p ad=34.96p ps=225.2u pd=187.8u
* nulling resistor, about 2.9 kOhm (11 squares): above 1/gm6, so the Miller zero sits in the left half-plane
XRZ n1 nz VSS rppd w=2u l=22u
* Miller capacitor 2.28 pF (39 x 39 um): unity-gain frequency gm1/Cc ~ 6.6 MHz at tt; bottom plate on OUT
XCC nz OUT cap_cmim w=39u l=39u
.ends bosvc_zfollower
