# bosvc design review: findings, their tests and runs, and the results here

Two reviews of the plan were held before any circuit; their findings are summarised here in the
project's words, each with the test or run that answers it and the result measured on this design.
"signoff run" is `signoff run signoff/bosvc.toml` (2026-12-24, schematic netlist, the three locked
corners); "sim" is `signoff sim signoff/bosvc.toml BENCH --corner ...` on the same netlist. No layout
exists yet, so nothing here is from an extracted netlist.

## First review (plan stage, findings R1-R8)

| finding | test or run | result here |
|---|---|---|
| R1. Class-A r_Y against C1 sets the LP THD; the code-15 point must come from THD at ss_cold and the ratio at ff_hot together | rows thd and corner_ratio, lp_corner_top at every corner (signoff run) | THD 0.67 % at ss_cold (limit 1 %), 0.46 % tt, 0.32 % ff_hot; ratio 6.84 at ff_hot, 6.42 at ss_cold (>= 6); corner 1.34 MHz at ff_hot (<= 1.4). Met on the schematic |
| R2. With M1's body at VSS, r_Y = 1/(gm + gmb): the corner runs high and the model misses | bench ystage: g_Y from Y's impedance at 100 Hz against gm1 from M1's operating point, codes 15 and 1; own row ystage_body; planted fault ystage_body_vss | g_Y/gm1 = 1.003-1.006 at code 15 and 0.998 at code 1 (M1 in its isolbox, body on Y); the fault (body at VSS) fails the row. Met |
| R3. A source shunt returned to ground puts DC into Y | bench shunt: the offset figure with the 10 MOhm shunt as benched (returned to VREF) and with it raised to 1 TOhm; own row shunt_dc (<= 10 nA) | 0.10-0.42 nA difference at the three corners. Met |
| R4. The corner budget left out C_src, the isolbox junction and Z_Y2 | bench ib_loop prints zy2_ohm (node Y2 at 1 MHz, code 15); bench transfer compares the .ac with the ideal C1-and-r_Y transfer | Z_Y2 = 104 Ohm tt, 120 ss_cold, 95 ff_hot (budget 120; ss_cold is at the budget). The LP corner at code 15 is 11 % below 1/(2 pi C1 r_Y) at tt (1.21 against 1.36 MHz): C_t and Z_Y2 and the X-path poles, for the model to carry (release 0.3) |
| R5. lp_zt at code 1 did not close with a small Y-to-X mirror | row lp_zt, codes 1 and 15, 40 fixed-seed samples at tt (signoff run); yxmirror devices 240 um2 | worst mean +-3 sigma +1.38 % at code 1 (limit +-3 %). Met |
| R6. The offset budget left out the follower's offset and the bench's shunts | rows offset and offset_stretch, 40 samples (signoff run); bench offset also prints the follower's share in place (zf1_vos_mv) and the offset seen at X1 (ios_x_ua) | offset mean +-3 sigma -0.189 uA (limit 1.0, stretch 0.5): met, stretch met. Nominal follower offset in place 0.22-0.35 mV (0.004-0.007 uA through R1); its sigma from the follower's block bench, 40 samples: 2.1 mV (42 nA through R1) |
| R7. The HP function row had no budget | bench buck at every corner (row function) | hp_gain 0.977-0.982 (0.7-1.05); function_typ 0.0055 uA (<= 0.5). Met |
| R8. The class-A input range binds the sensed current's DC, and the corner moves with DC | port table states the range per code; buck runs at code 4 inside it; corner against DC: bench lp_dc (second review, case 3). Outside CI (`make r8`, sim, 2026-12-24): bench overload, the input at twice its class-A range for 20 us and back, codes 4 and 15, both polarities; bench codestep, code 15 to 1 at 10 us and back at 60 us | Corner against DC measured and rated (README, ports). Recovery to within 5 mV: code 15, +10 uA: 0.66-0.94 us; -10 uA: 0.58-0.73 us; code 4, -6.4 uA: 1.1-1.3 us; code 4, +6.4 uA (M1 cut off, Y drifts until Icon pulls it back through C_t): 9.2-12.6 us, the slowest case, as the review foresaw. Code change 15 to 1: both outputs settled in 2.6-2.7 us; 1 to 15: 1.3-1.5 us. No limit is set for these; recorded only |

## Second review (cases read from the plan and the specification)

| case | test or run | result here |
|---|---|---|
| 1. Swapped code pins inside the control-current mirror, or a broken code-0 clamp, would pass every row: the benches use codes 1, 4 and 15 only | bench idac: bosvc_idac alone, codes 0 to 15, each output at its receiver's level; own rows idac_code (ICY, ICX, 4 ICR, 4 ICB within 3 % of code x IREF/5 at every code 1-15) and idac_clamp (code 0 = code 1 within 0.1 %), every corner; planted fault idac_swapped_bits (D1 and D3 exchanged) | worst 1.13 % (ss_cold), clamp 0.006 %; the fault gives 300 % at code 2 and fails the row. Fixed |
| 2. The VREF port note gave only the replica current; R1 and R2 return their signal current to VREF as well, so the pin carries Icon/4 - I_in both ways | port table (README) | the note now states Icon/4 - I_in: the host sinks up to 12 uA and sources up to 5 uA, at no more than 100 Ohm over the signal band (the benches' source). Fixed in the port table; no row measures the host's buffer |
| 3. The sensed current's DC retunes the filter (M1 carries Icon - I_dc), but the corner benches used zero DC | bench lp_dc at both ends of a rated DC range, with the DC a fixed share x of each code's Icon; own rows lp_corner_top_dc and corner_ratio_dc at every corner; corner against x published in the port table | rated x from -0.05 to +0.4: corner 0.77-1.38 MHz, ratio >= 6.34 (worst ss_cold at x = -0.05). Beyond it the rows fail: at x = -0.1 the corner reaches 1.42 MHz at ff_hot, at x = +0.5 it falls to 0.69 MHz at ss_cold. Fixed by rating the range; the same absolute DC at codes 1 and 15 is not rated (a DC of -0.5 uA would be -0.5 x Icon at code 1) |
