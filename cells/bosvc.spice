.subckt bosvc VDD VSS VREF IREF IIN D3 D2 D1 D0 VLP VHP

* control currents and biases
XIDAC IREF D3 D2 D1 D0 IIN X1 R BC IB1 IB2 IB3 VDD VSS bosvc_idac

* first conveyor
XYS IIN D R VREF BC VDD VSS bosvc_ystage
* replica gate decoupling
* 2.0 pF puts R's pole (1.4 MHz at code 4) next to that of the idac's sink gate N, so ICR's supply
* ripple reaches M1's gate with the lag of ICY's and ICX's, and the replica cancels the three. the
* bottom plate is on VREF.
XCR R VREF cap_cmim w=36.5u l=36.5u
XYX D X1 BC VDD bosvc_yxmirror
* 2 um is the precision width, and 385.5 um gives 50 kOhm with the model's head resistance.
XR1 X1 VREF VSS rppd w=2u l=385.5u
XZF1 X1 VLP IB1 VDD VSS bosvc_zfollower

* c1, 20 pF
* the bottom plate (100 fF to substrate, in XW2) goes to Y2, where the ibuffer's low input
* impedance hides it. four 57.74 um squares (13336 um2 in all), since the kit allows 5625 um2
* a mim (MIM.g).
XC1A IIN Y2 cap_cmim w=57.74u l=57.74u
XC1B IIN Y2 cap_cmim w=57.74u l=57.74u
XC1C IIN Y2 cap_cmim w=57.74u l=57.74u
XC1D IIN Y2 cap_cmim w=57.74u l=57.74u

* second conveyor
XIB Y2 X2 VREF IB3 VDD VSS bosvc_ibuffer
XR2 X2 VREF VSS rppd w=2u l=385.5u
* the HP path has a follower of its own (degenerated pair, 120 uA output) for its THD at 2 MHz with
* +-0.25 V on X2.
XZF2 X2 VHP IB2 VDD VSS bosvc_hpfollower

.ends bosvc
