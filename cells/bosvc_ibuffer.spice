.subckt bosvc_ibuffer Y X VREF IB VDD VSS

* bias from IB: ratioed devices share one finger size a type (nmos 4/16 um, pmos 4/8 um), 1 uA a
* finger at 27 C, so the ratios hold without width effects
* IB termination: diode, 5 fingers (5 uA); its gate also biases the mirror cascodes MP3, MP4
XMB0 IB IB VDD VDD sg13_hv_pmos w=20u l=8u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* 1 finger: 1 uA into the NMOS bias stack
XMB1 vcn IB VDD VDD sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* stacked diode, 1 finger of 4 um/1 um: VCN = VBN + Vgs; MCY, MCX run at its current density, so the
* sinks MSY, MSX sit at Vds = VBN like MN0 (no systematic ratio error)
XMN0C vcn vcn vbn VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS bias diode, 1 finger (1 uA); it moves the Y and X sinks alike, which cancels at X
XMN0 vbn vbn VSS VSS sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regulation amplifier: NMOS pair (Y, VREF), PMOS mirror load, output g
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

* common-gate device: 18 uA in weak inversion (gm 364 uS at tt, gm/Id 20 /V); 16 uA left Z_Y2 at
* 118 Ohm in ss_cold; W = 30 um keeps its gate-source capacitance (Y fed forward into g) small; body at
* VSS (gmb adds to Y's conductance)
XMC k g Y VSS sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* cascode, gate at VDD: holds MC's drain k still, so MC's gate-drain overlap neither Miller-loads g nor
* feeds Y forward into g (a first cut without it had MC's gain of ~9 to m and a right-half-plane zero
* near 9 MHz); L = 1 um raises its Vgs so that m, one mirror Vsg below VDD, leaves it 0.09-0.11 V above
* saturation (0.02 V at L = 0.45 um and 15 uA); Vds(MC) 0.34-0.68 V over the corners
XMCC m VDD k VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* Y bias sink: 18 fingers (18 uA), cascoded so its Vds matches MN0's
XMSY ny vbn VSS VSS sg13_hv_nmos w=72u l=16u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
XMCY Y vcn ny VSS sg13_hv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u

* unity PMOS mirror, 18 uA (14 uA at -40 C): three times the largest HP current into Y (4.65 uA for
* +-5 uA in). Cascodes at IB: Vsd(MP1) = Vsg(MB0) - Vsg(MP3) = 0.13-0.22 V, 30-55 mV below
* saturation, the same for MP1 and MP2 through the matched cascodes. Kept there on purpose: the diode's
* I-V is nearly linear at the edge of triode, so m's capacitive current adds no HD2 at 2 MHz (X2 THD
* 1.28 % against 1.58 % in MC's current, ss_cold); saturated by 120 um cascodes, 1.61 %.
* WL 80 um2 each; X2 offset sigma 100 nA (40 samples, tt; 68 nA with the 5 uA mirror)
XMP1 s1 m VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP3 m IB s1 VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2 s2 m VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP4 X IB s2 VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* X bias-cancel sink: 18 fingers (18 uA), cascoded for output resistance
XMSX nx vbn VSS VSS sg13_hv_nmos w=72u l=16u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
XMCX X vcn nx VSS sg13_hv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
.ends bosvc_ibuffer
