* bosvc: current-input LP/HP filter, the top level (not a leaf: the leaf blocks come from their own
* files, which the sign-off tool supplies; decks include this file).
* After the LP/HP topology of "Electronically tunable first order filters based on controllable
* second-generation voltage conveyors" (Figure 3), on one supply with VREF as signal ground:
*   V_LP = VREF - R1 I_in / (1 + s C_t (r_Y + Z_Y2))
*   V_HP = VREF - R2 I_in (C1/C_t) s C_t r_Y / (1 + s C_t (r_Y + Z_Y2))
* I_in > 0 flows into IIN. First conveyor: ystage (Y port, r_Y = 1/gm1) -> yxmirror -> X1 (R1) ->
* zfollower -> VLP. Second conveyor: ibuffer (Y2 held at VREF) -> X2 (R2) -> zfollower -> VHP.
* Every bias comes from IREF through idac.
*
* Passives: R1 = R2 = 50 kOhm of rppd, 2 um wide (precision width): l = 385.5 um gives 50.0 kOhm at
* tt, 27 C with the model's head resistance. C1 = 20 pF of cap_cmim: 115.47 um square at 1.5 fF/um2;
* its top plate (PLUS) on IIN, its bottom plate on Y2, which the ibuffer holds at low impedance.
* Wire loads (cparasitic, estimates before layout, they follow the cap corner): 30 fF on IIN and Y2
* (C1's feeds), 20 fF on X1, X2 and D, 10 fF on the bias nets, 100 fF on each output, and 100 fF on
* Y2 for C1's bottom plate to substrate.
.subckt bosvc VDD VSS VREF IREF IIN D3 D2 D1 D0 VLP VHP
* control currents and fixed biases, all from IREF
XIDAC IREF D3 D2 D1 D0 IIN X1 R BC IB1 IB2 IB3 VDD VSS bosvc_idac
* first conveyor: tunable Y port, Y-to-X mirror, X-to-Z follower
XYS IIN D R VREF VDD VSS bosvc_ystage
XYX D X1 BC VDD bosvc_yxmirror
XR1 X1 VREF VSS rppd w=2u l=385.5u
XZF1 X1 VLP IB1 VDD VSS bosvc_zfollower
* the filter capacitor: high-pass current into the second conveyor
XC1 IIN Y2 cap_cmim w=115.47u l=115.47u
* second conveyor: regulated current buffer, R2, and a follower of its own (degenerated pair, 120 uA
* output) for THD at 2 MHz and +-0.25 V on X2
XIB Y2 X2 VREF IB3 VDD VSS bosvc_ibuffer
XR2 X2 VREF VSS rppd w=2u l=385.5u
XZF2 X2 VHP IB2 VDD VSS bosvc_hpfollower
* estimated wire loads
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
