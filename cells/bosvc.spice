.subckt bosvc VDD VSS VREF IREF IIN D3 D2 D1 D0 VLP VHP

* control currents and fixed biases, all from IREF
XIDAC IREF D3 D2 D1 D0 IIN X1 R BC IB1 IB2 IB3 VDD VSS bosvc_idac

* first conveyor: tunable y port, y-to-x mirror, x-to-z follower
XYS IIN D R VREF VDD VSS bosvc_ystage
XYX D X1 BC VDD bosvc_yxmirror
* r1 = 50 kOhm: 2 um wide (precision width), 385.5 um long with the model's head resistance
XR1 X1 VREF VSS rppd w=2u l=385.5u
XZF1 X1 VLP IB1 VDD VSS bosvc_zfollower

* c1 = 20 pF, 115.47 um square: top plate on IIN, bottom plate on Y2, which the ibuffer holds low
XC1 IIN Y2 cap_cmim w=115.47u l=115.47u

* second conveyor: regulated current buffer, r2, and a follower of its own (degenerated pair, 120 uA
* output) for THD at 2 MHz and +-0.25 V on X2
XIB Y2 X2 VREF IB3 VDD VSS bosvc_ibuffer
XR2 X2 VREF VSS rppd w=2u l=385.5u
XZF2 X2 VHP IB2 VDD VSS bosvc_hpfollower

* wire loads between the blocks, estimates (no drawn top level): c1's feeds, x and d nets, bias
* nets, outputs; Y2 also carries c1's bottom plate to substrate (100 fF)
XW1 IIN VSS cparasitic c=30f
XW2 Y2 VSS cparasitic c=130f
XW3 X1 VSS cparasitic c=20f
XW4 X2 VSS cparasitic c=20f
XW5 D VSS cparasitic c=20f
XW6 R VSS cparasitic c=10f
XW7 BC VSS cparasitic c=10f
XW8 IB1 VSS cparasitic c=10f
XW9 IB2 VSS cparasitic c=10f
XW10 IB3 VSS cparasitic c=10f
XW11 VLP VSS cparasitic c=100f
XW12 VHP VSS cparasitic c=100f
.ends bosvc
