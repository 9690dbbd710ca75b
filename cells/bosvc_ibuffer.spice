.subckt bosvc_ibuffer Y X VREF IB VDD VSS

* bias from IB, 1 uA a finger
XMB0 IB IB VDD VDD sg13_hv_pmos w=20u l=8u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMB1 vcn IB VDD VDD sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the stacked 4/1 um diode runs at the current density of MCY and MCX, so the sinks MSY and MSX sit
* at the Vds of MN0 and carry no systematic ratio error.
XMN0C vcn vcn vbn VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN0 vbn vbn VSS VSS sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regulation amplifier
XMT tl vbn VSS VSS sg13_hv_nmos w=12u l=16u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* L = 1 um keeps the capacitance from Y into g small, and 24 um2 gives the pair 2.0 mV sigma(Vos)
* at 1.5 uA a side (weak inversion, gm 40 uS).
XMA1 g Y tl VSS sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMA2 d2 VREF tl VSS sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* the minimum length keeps the load's pole far above the crossover (0.6 um cost 3.5 deg of phase
* margin), at the cost of 2.9 mV more sigma(Vos).
XMA3 d2 d2 vf vf sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMA4 g d2 vf vf sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* load supply, filtered
* the load's gds and capacitances put VDD's ripple into g, and the loop turns that current into an
* error on Y2 that C1 carries to X2. 50 kOhm and 10 pF (320 kHz) take the ripple off the load from
* 0.5 MHz up; the load's 3-4 uA drop 0.12-0.2 V (100 kOhm left MA4 at the edge of saturation at
* 3.0 V and 125 C).
XRF VDD vf VSS rppd w=1u l=192.5u b=0
* two squares, since one MIM may not pass 5625 um2 (MIM.g)
XCFA vf VSS cap_cmim w=57.74u l=57.74u
XCFB vf VSS cap_cmim w=57.74u l=57.74u

* compensation, g to VSS
* 104 fF and 40 kOhm are set for 60 deg of phase margin at r_Y = 45 kOhm (ff_hot) and Z_Y2(1 MHz)
* at most 120 Ohm (ss_cold).
XCC gz VSS cap_cmim w=8.33u l=8.33u
XRZ g gz VSS rppd w=1u l=153.8u b=0

* common-gate device
* 18 uA in weak inversion gives gm 364 uS at tt (16 uA left Z_Y2 at 118 Ohm in ss_cold), W = 30 um
* keeps the capacitance from Y into g small, and the body on VSS adds gmb to Y's conductance.
XMC k g Y VSS sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* cascode, gate on the filtered supply vf
* it holds k still, so MC's gate-drain overlap neither loads g nor feeds Y into g (without
* it MC's gain of about 9 gave a right-half-plane zero near 9 MHz). L = 1 um raises its Vgs, so that
* with m one mirror Vsg below VDD it sits above saturation (0.02 V at 0.45 um and 15 uA). With its
* gate on VDD, k followed the ripple and k's capacitance drew it through the mirror into X2 (VHP
* -21 dB at 4 MHz); vf is VDD less 0.1-0.2 V and quiet above 0.3 MHz.
XMCC m vf k VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Y bias sink, 18 uA
XMSY ny vbn VSS VSS sg13_hv_nmos w=72u l=16u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
XMCY Y vcn ny VSS sg13_hv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u

* unity mirror to X
* 18 uA (14 uA at -40 C) is three times the largest HP current into Y (4.65 uA for +-5 uA in), and
* 80 um2 a device gives X2 an offset sigma of 100 nA (40 samples, tt).
XMP1 s1 m VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* the cascodes at IB hold MP1 and MP2 alike 30-55 mV below saturation on purpose, where the
* diode's I-V is nearly linear, so m's capacitive current adds no hd2 at 2 MHz (X2 THD 1.28 % at
* ss_cold, 1.61 % with the mirror saturated by 120 um cascodes).
XMP3 m IB s1 VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2 s2 m VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP4 X IB s2 VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* X bias-cancel sink, 18 uA
XMSX nx vbn VSS VSS sg13_hv_nmos w=72u l=16u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
XMCX X vcn nx VSS sg13_hv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
.ends bosvc_ibuffer
