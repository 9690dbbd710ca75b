.. this table is written by python3 -m bosvc.results from the reports of signoff run; edit the generator, not the table

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 12 12 14

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - lp_corner_top
     - LP -3 dB corner at code 15, extracted core
     - at least 0.7, at most 1.4
     - 1.3313 MHz
     - ff_hot
     - extracted core; met on the schematic
   * - corner_ratio
     - LP corner at code 15 over LP corner at code 1, transistors
     - at least 6
     - 6.3676
     - ss_cold
     - extracted core; met on the schematic
   * - offset
     - input-referred offset current at code 15 and 27 C, untrimmed, mean +-3 sigma
     - at least -1, at most 1
     - 0.16455 uA
     - tt, 3sigma of 40 samples
     - extracted core; met on the schematic
   * - lp_zt
     - LP DC transimpedance against its own R1, codes 1 and 15, mean +-3 sigma
     - at least -3, at most 3
     - -1.3584 %
     - tt code=1, 3sigma of 40 samples
     - extracted core; met on the schematic
   * - thd
     - LP THD, 5 uA peak-to-peak at 100 kHz, code 15, extracted core
     - at most 1
     - 0.66165 %
     - ss_cold
     - extracted core; met on the schematic
   * - zf1_pm
     - phase margin of the LP Z follower into 10 pF
     - at least 50
     - 79.121 deg
     - ff_hot
     - extracted core; met on the schematic
   * - zf2_pm
     - phase margin of the HP Z follower into 10 pF
     - at least 50
     - 75.243 deg
     - ff_hot
     - extracted core; met on the schematic
   * - power
     - supply power at code 15
     - at most 2
     - 1.2427 mW
     - tt
     - extracted core; met on the schematic
   * - noise
     - input-referred current noise at 100 kHz, code 15, from .noise
     - at most 5
     - 2.8853 pA/rtHz
     - ff_hot
     - stretch, extracted core; met on the schematic (stretch)
   * - offset_stretch
     - input-referred offset current, stretch bound
     - at least -0.5, at most 0.5
     - 0.16455 uA
     - tt, 3sigma of 40 samples
     - stretch, extracted core; met on the schematic (stretch)
   * - function_typ
     - LP average of a buck's sensed current (code 4; 1 uA DC, 2 uApp triangle at 2 MHz), input-referred error
     - at most 0.5
     - 0.0065806 uA
     - tt
     - extracted core; met on the schematic
   * - function
     - HP gain at the 2 MHz ripple fundamental, \|V_HP\| over R2 \|I_in\|, code 4
     - at least 0.7, at most 1.05
     - 0.94981
     - ff_hot
     - extracted core; met on the schematic
   * - ib_pm
     - phase margin of the second conveyor's regulation loop in place, worst of codes 1 and 15
     - at least 50
     - 63.062 deg
     - ff_hot
     - extracted core; met on the schematic
   * - startup
     - from a 20 us supply ramp, both outputs within 5 mV of final
     - at most 100
     - 20.019 us
     - ss_cold
     - extracted core; met on the schematic
   * - model_corner
     - model's LP corner at code 15 against the transistors, absolute error
     - at most 5
     - 0.20253 %
     - tt
     - model; met on the schematic
   * - idac_code
     - binary-weighted control current: ICY, ICX, 4 ICR and 4 ICB within 3% of code x IREF/5, every code 1 to 15
     - at most 3
     - 1.1311 %
     - ss_cold
     - extracted core; met
   * - idac_clamp
     - code 0 gives the currents of code 1 (the clamp), ICY, ICX, ICR, ICB
     - at most 0.1
     - 0.0060131 %
     - ff_hot
     - extracted core; met
   * - lp_corner_top_dc
     - LP corner at code 15 at both ends of the rated DC input, I_dc from -0.05 to +0.4 x Icon
     - at least 0.7, at most 1.4
     - 1.3691 MHz
     - ff_hot xdc=-0.05
     - extracted core; met on the schematic
   * - corner_ratio_dc
     - corner ratio of codes 15 and 1 at both ends of the rated DC input (the same share of Icon)
     - at least 6
     - 6.2947
     - ss_cold xdc=-0.05
     - extracted core; met on the schematic
   * - shunt_dc
     - the input source's 10 MOhm shunt moves the offset figure by at most 10 nA (no DC into Y)
     - at most 10
     - 0.42013 nA
     - ss_cold
     - extracted core; met on the schematic
   * - ystage_body
     - g_Y over 4 g_R at code 15 (the replica's conductance, which stands for gm1 + gds1): M1's body on its source, so no gmb term (0.2-0.3 more with the body at VSS)
     - at least 0.97, at most 1.1
     - 0.98868
     - ss_cold
     - extracted core; met on the schematic
   * - transfer_lp
     - the ideal V_LP = -R1 I/(1 + s C1 r_Y) against the .ac up to its corner, codes 15 and 4 (r_Y from M1, R1 from its twin)
     - at most 1
     - 0.53599 dB
     - ss_cold
     - extracted core; met on the schematic
   * - transfer_hp
     - the ideal V_HP = -R2 s C1 r_Y I/(1 + s C1 r_Y) against the .ac from a decade below its corner to twice it, codes 15 and 4
     - at most 1
     - 0.68184 dB
     - ss_cold
     - extracted core; met on the schematic
   * - hp_thd
     - no clipping at the range's edge: HP THD for a +-5 uA sine at 2 MHz, code 15 (review F2)
     - at most 3
     - 1.5666 %
     - ss_cold
     - extracted core; met on the schematic
   * - function_ripple
     - HP gain at the 2 MHz ripple fundamental (as row function) with 20 mV (peak) at 2 MHz on the IP's VDD pin alone, four phases of that ripple
     - at least 0.7, at most 1.05
     - 0.956
     - ff_hot phase=270 vrip=0.02
     - extracted core; met on the schematic
   * - function_ripple_lp
     - LP error of the buck function (as row function_typ) with the same ripple on the VDD pin
     - at most 0.5
     - 0.011947 uA
     - ff_hot phase=270 vrip=0.02
     - extracted core; met on the schematic
   * - supply_rejection_lp
     - VLP - VREF over the VDD pin's ripple at 2 MHz, no input, code 4 (aim: the follower's own share on the schematic)
     - at most -30
     - -37.103 dB
     - ss_cold
     - stretch, extracted core; met on the schematic (stretch)
   * - supply_rejection_hp
     - VHP - VREF over the VDD pin's ripple at 2 MHz, no input, code 4
     - at most -30
     - -35.312 dB
     - ss_cold
     - stretch, extracted core; met on the schematic (stretch)
   * - function_ripple50
     - HP gain of the buck function (as row function) with 50 mV (peak) at 2 MHz on the VDD pin, four phases
     - at least 0.7, at most 1.05
     - 0.9654
     - ff_hot phase=270 vrip=0.05
     - extracted core; met on the schematic
   * - model_body
     - the model's Y port: g_Y over 4 g_R at code 15 from the ystage block run (1.2-1.3 with a body term)
     - at least 0.95, at most 1.1
     - 0.96874
     - ss_cold
     - model; met on the schematic
   * - thd_code4
     - LP THD at code 4 for its rated amplitude, 0.6 uA peak-to-peak at 100 kHz (the rated amplitude falls with the code, since I/Icon and f/f_c both grow as Icon falls)
     - at most 1
     - 0.68919 %
     - ss_cold code=4 ipp=0.6u
     - extracted core; met on the schematic
   * - lp_corner_src_min
     - LP corner at code 15 with the least rated source capacitance (1 pF), the least rated shunt (5 MOhm) and the DC share at -0.05
     - at least 0.7, at most 1.4
     - 1.3698 MHz
     - ff_hot csrc=1p rsrc=5meg xdc=-0.05
     - extracted core; met on the schematic
   * - lp_corner_src_max
     - LP corner at code 15 with the most rated source capacitance (2.5 pF), the least rated shunt (5 MOhm) and the DC share at +0.4
     - at least 0.7, at most 1.4
     - 0.72473 MHz
     - ss_cold csrc=2.5p rsrc=5meg xdc=0.4
     - extracted core; met on the schematic
   * - corner_ratio_src
     - corner ratio of codes 15 and 1 with the least rated source capacitance and shunt (the shunt takes a share r_Y/R_src at code 1) and the DC share at -0.05
     - at least 6
     - 6.2745
     - ss_cold csrc=1p rsrc=5meg xdc=-0.05
     - extracted core; met on the schematic
   * - core_corner
     - LP -3 dB corner at code 15 of the drawn core alone, extracted
     - at least 0.7, at most 1.4
     - 1.3618 MHz
     - ff_hot
     - extracted core alone; met

Run: release 0.3 sign-off run, signoff run on both configurations of the clean-clone CI run, 2026-12-24.
