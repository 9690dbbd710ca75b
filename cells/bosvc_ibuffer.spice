* bosvc_ibuffer: the second conveyor's regulated current buffer with a fixed unity mirror (IHP SG13G2, sg13_hv).
*
* Ports
*   Y     low-impedance current input, held at VREF by the local loop; C1 brings the HP part of the
*         input current in, no DC flows in from outside
*   X     current output: the net current out of X is minus the signal current into Y (X sinks what
*         enters Y); X sits at VREF +- 0.25 V on R2
*   VREF  mid-rail reference; the amplifier's reference input (a gate: no DC)
*   IB    bias input: the idac sinks 5 uA x T/300.15 K out of this pin into the diode MB0
*   VDD, VSS  supply, 3.0-3.6 V
*
* Operation. Y is the source of the common-gate NMOS MC; the amplifier MA1-MA4 drives MC's gate g so
* that Y = VREF. Current entering Y lowers MC's drain current one for one. MCC (gate at VDD) cascodes
* MC so its drain does not swing. MH adds a fixed 10 uA into the mirror input m, so MC runs at 15 uA
* (its gm sets Z_Y2) while the mirror MP1-MP4 carries 5 uA (the class-A limit for current into Y).
* MP2/MP4 copy MC's current less MH's to X; the cascoded sink MSX/MCX takes the 5 uA back out.
* Bias currents at 27 C (all PTAT, from IB): MB0 5, bias stack 1, amplifier 3, MC 15, X branch 5 = 29 uA.
* Ratioed devices share one finger size per type (NMOS 4 um/16 um, PMOS 4 um/8 um: 1 uA a finger at 27 C),
* so the ratios hold without width effects.
* Loop: the amplifier's output g is the dominant pole; the Y-node pole (gm of MC against the ~1.3 pF
* seen through C1) is the second; CC + RZ put a zero at 38 MHz that buys back the phase of the Y pole
* and of the Y-to-g feed-forward through MC's gate-source capacitance. Block bench (two injections,
* r_Y = 6.25k and 45k, tt/ss_cold/ff_hot): crossover 20-30 MHz, PM 62-80 deg, Z_Y2(1 MHz) 94-118 Ohm.
.subckt bosvc_ibuffer Y X VREF IB VDD VSS

* ---- bias from IB
* IB termination: diode, 5 fingers (5 uA); its gate also biases the mirror cascodes MP3, MP4 and the helper MH
XMB0 IB IB VDD VDD sg13_hv_pmos w=20u l=8u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* 1 finger: 1 uA into the NMOS bias stack (41 nA sigma at X, through the sinks)
XMB1 vcn IB VDD VDD sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* stacked diode, 1 finger of 4 um/1 um: VCN = VBN + Vgs; MCY, MCX run at its current density, so the
* sinks MSY, MSX sit at Vds = VBN like MN0 (no systematic ratio error)
XMN0C vcn vcn vbn VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS bias diode, 1 finger (1 uA); its mismatch moves all sinks and so X by 10 uA x 0.55 % (55 nA sigma)
XMN0 vbn vbn VSS VSS sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- regulation amplifier: NMOS pair (Y, VREF), PMOS mirror load, output g
* tail: 3 fingers (3 uA)
XMT tl vbn VSS VSS sg13_hv_nmos w=12u l=16u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* input pair, 1.5 uA each: weak inversion (gm 40 uS), L = 1 um keeps the gate-drain capacitance of MA1
* (Y into g) small; WL 24 um2: sigma(Vos) 2.0 mV for the pair
XMA1 g Y tl VSS sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMA2 d2 VREF tl VSS sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* mirror load, minimum length so its pole stays far above the crossover (L = 0.6 um cost 3.5 deg of PM);
* adds 2.9 mV sigma(Vos)
XMA3 d2 d2 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMA4 g d2 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* compensation, g to VSS: 104 fF cap_cmim (8.33 um square) with a 40 kOhm rppd zero resistor (1 um x 154 um);
* set for PM >= 60 deg at r_Y = 45 kOhm in ff_hot and Z_Y2(1 MHz) <= 120 Ohm in ss_cold
XCC gz VSS cap_cmim w=8.33u l=8.33u
XRZ g gz VSS rppd w=1u l=153.8u b=0

* ---- common-gate device: 15 uA in weak inversion (gm 319 uS at tt, gm/Id 21 /V); W = 30 um keeps its
* gate-source capacitance (Y fed forward into g) small; body at VSS (gmb adds to Y's conductance)
XMC k g Y VSS sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* cascode, gate at VDD: holds MC's drain k still, so MC's gate-drain overlap neither Miller-loads g nor feeds
* Y forward into g (a first cut without it, MC 80 um wide, had MC's gain of ~9 to m and a right-half-plane
* zero near 9 MHz);
* k = VDD - Vgs(MCC) sits 0.46-0.85 V above Y over the corners, Vds(MCC) 0.23-0.32 V
XMCC m VDD k VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* Y bias sink: 15 fingers (15 uA), cascoded so its Vds matches MN0's
XMSY ny vbn VSS VSS sg13_hv_nmos w=60u l=16u ng=15 as=12p ad=12p ps=70u pd=70u
XMCY Y vcn ny VSS sg13_hv_nmos w=60u l=1u ng=15 as=12p ad=12p ps=70u pd=70u
* helper: 10 fingers (10 uA) into the mirror input m
XMH m IB VDD VDD sg13_hv_pmos w=40u l=8u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* ---- unity PMOS mirror, wide-swing cascode: gates of MP1, MP2 at m, cascodes at IB (Vsd(MP1) 0.24-0.31 V)
* MP1, MP2: 5 uA in weak inversion (gm 60 uS): the mirror's poles stay above 10 MHz (Y-to-X gain
* 1.01 at 2 MHz in the block bench); WL 80 um2 each: 30 nA sigma each at X
XMP1 s1 m VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP3 m IB s1 VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2 s2 m VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP4 X IB s2 VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ---- X bias-cancel sink: 5 fingers (5 uA), cascoded for output resistance
XMSX nx vbn VSS VSS sg13_hv_nmos w=20u l=16u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMCX X vcn nx VSS sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
.ends bosvc_ibuffer
