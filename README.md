# bosvc: current-input LP/HP filter IP (IHP SG13G2, sg13_hv)

bosvc takes the sensed inductor current of a buck converter and returns two voltages around a
mid-rail reference: a low-pass one for average-current telemetry and a high-pass one for the ripple.
Its corner is set by four static code pins from about 180 kHz (code 1) to about 1.2 MHz (code 15)
at tt. It is the LP/HP filter of "Electronically tunable first order filters based on controllable
second-generation voltage conveyors" (Figure 3): two controllable second-generation voltage
conveyors, R1 = R2 = 50 kOhm of rppd and C1 = 20 pF of cap_cmim, here on one 3.0-3.6 V supply,
-40..125 C, at transistor level on the kit's sg13_hv devices. What sets it apart is the Y port: a
common-gate NMOS whose r_Y = 1/gm is tuned by a control current, with a replica biased from the same
current so that Y sits on VREF, each in an isolated p-well with its body on its own source.

    V_LP = VREF - R1 I_in / (1 + s C_t (r_Y + Z_Y2))
    V_HP = VREF - R2 I_in (C1/C_t) s C_t r_Y / (1 + s C_t (r_Y + Z_Y2))     (I_in > 0 into IIN)

Release 0.2: the first conveyor and its control-current mirror are drawn in Magic from the kit's
device generators (`layout/core.tcl`), DRC-clean and LVS-matched, and every row runs on their
extraction. The followers' output stage is referred to VSS for supply rejection, and the HP path has
headroom and a follower of its own. Not yet: the Python model and the datasheet (release 0.3); see
`signoff/pending`.

## Block diagram

    IREF --> [bosvc_idac: Icon = code x IREF/5, code 0 -> 1] --ICY, ICX, ICR, ICB; IB1..IB3 (PTAT)
    D3..D0 ------^
    IIN --+--> [bosvc_ystage: M1 common gate, M2 replica 1/4] --D--> [bosvc_yxmirror] --X1--+-- R1 -- VREF
          |                                                                             +--> [bosvc_zfollower] --> VLP
          C1 20 pF
          |
          Y2 --> [bosvc_ibuffer: regulated common gate + unity mirror] --X2--+-- R2 -- VREF
                                                                              +--> [bosvc_hpfollower] --> VHP

One leaf block a file in `cells/`, the top in `cells/bosvc.spice` (R1, R2, C1, estimated wire loads
between the blocks). The four blocks of the first row (ystage, yxmirror, zfollower, idac) are the
drawn core.

## Results (release 0.2)

From `signoff run signoff/bosvc.toml` (the whole sign-off, run on 2026-12-24 on this project's
machine; the spec check took 5 minutes on 8 cores). "Extracted core" means the run simulates the Magic extraction of
the four core cells (bosvc_ystage from its own extracted netlist, see below) and the rest as
schematic: the ibuffer, the HP follower, R1, R2, C1 and the estimated wire loads between the blocks.
signoff labels such a run "on the schematic", since two leaf cells are not drawn. Worst value over the
three locked corners (tt: 3.3 V 27 C; ss_cold: ss, 3.0 V, -40 C, res/cap wcs; ff_hot: ff, 3.6 V,
125 C, res/cap bcs), or over 40 fixed-seed mismatch samples at tt where the row says so.

| row | worst | limit | where | source |
|---|---|---|---|---|
| LP corner, code 15 | 1.338 MHz (1.043 at ss_cold, 1.208 at tt) | 0.7-1.4 MHz | ff_hot | extracted core |
| LP corner, drawn core alone (bosvc_core, core_corner) | 1.362 MHz (1.062-1.362) | 0.7-1.4 MHz | ff_hot | extracted core |
| corner ratio, code 15 / code 1 | 6.37 | >= 6 | ss_cold | extracted core |
| offset, mean +-3 sigma | -0.177 uA | +-1.0 uA | tt, 40 samples | extracted core |
| LP DC transimpedance / R1, mean +-3 sigma | +1.64 % | +-3 % | tt, code 1, 40 samples | extracted core |
| LP THD, 5 uApp at 100 kHz, code 15 | 0.66 % | <= 1 % | ss_cold | extracted core |
| LP follower phase margin, 10 pF | 79.1 deg | >= 50 deg | ff_hot | extracted core |
| HP follower phase margin, 10 pF | 75.2 deg | >= 50 deg | ff_hot | extracted core |
| supply power, code 15 | 1.24 mW | <= 2.0 mW | tt | extracted core |
| buck LP error (function_typ) | 0.0066 uA | <= 0.5 uA | tt | extracted core |
| buck HP gain at 2 MHz (function) | 0.940-0.954 | 0.7-1.05 | ss_cold, ff_hot | extracted core |
| ibuffer loop phase margin, codes 1 and 15 | 62.6 deg | >= 50 deg | ff_hot | extracted core |
| start-up from a 20 us ramp | 20.0 us | <= 100 us | ss_cold | extracted core |
| model corner against transistors | not built | <= 5 % | | pending (release 0.3) |
| noise at 100 kHz (stretch) | 2.89 pA/rtHz | <= 5 pA/rtHz | ff_hot | extracted core |
| offset (stretch) | -0.177 uA | +-0.5 uA | tt, 40 samples | extracted core |

The project's own rows, same run and source:

| row | worst | limit |
|---|---|---|
| idac_code: ICY, ICX, 4 ICR, 4 ICB against code x IREF/5, codes 1-15 | 1.13 % (ss_cold) | 3 % |
| idac_clamp: code 0 against code 1 | 0.006 % | 0.1 % |
| lp_corner_top_dc, corner_ratio_dc: DC share x = -0.05 and +0.4 | 0.77-1.376 MHz; ratio 6.30 (ss_cold, x = -0.05) | 0.7-1.4 MHz; 6 |
| shunt_dc: the source's 10 MOhm moves the offset | 0.42 nA | 10 nA |
| ystage_body: g_Y over 4 g_R (the replica's conductance) | 0.989-1.001 | 0.97-1.10 |
| transfer_lp, transfer_hp: ideal transfers (`bosvc/ideal.py`) against the .ac | 0.52 dB, 0.67 dB | 1 dB |
| hp_thd: HP THD, +-5 uA at 2 MHz, code 15 | 1.61 % (ss_cold) | 3 % |
| function_ripple, function_ripple_lp: buck function with 20 mV at 2 MHz on VDD, four phases | hp_gain 0.915-0.981; 0.012 uA | 0.7-1.05; 0.5 uA |
| function_ripple50: the same with 50 mV | hp_gain 0.877-1.020 | 0.7-1.05 |
| supply_rejection_lp, _hp (stretch): output ripple over VDD ripple at 2 MHz | -23.5 dB, -25.6 dB (ss_cold) | -30 dB, unmet, in `signoff/pending` |

The three planted faults are caught: idac_swapped_bits (D1 and D3 exchanged in schematic and layout)
fails idac_code with 303 %, ystage_body_vss (M1's p-well on VSS in schematic and layout) fails
ystage_body with 1.22, and the layout fault ystage_isolation_tight (the isolated p-wells' NWell ring
1.0 um from the device's p+ ring) fails bosvc_core's drc of bosvc_ystage. The verdict of both runs is
SIGNOFF OPEN: everything not met or not built stands in `signoff/pending`.

### Supply rejection and the HP path (review findings F1 and F2)
Rejection of a ripple on the VDD pin alone at 2 MHz (bench psr: 50 mV peak, zero input, code 4; the
output's ripple over the pin's), and the buck function at code 4 with the same 50 mV at four phases
(bench buck_psr, row function_ripple50):

| corner | VLP | VHP | X1 | X2 | hp_gain with 50 mV, four phases |
|---|---|---|---|---|---|
| tt | -24.4 dB | -26.5 dB | -24.0 dB | -26.2 dB | 0.882-1.017 |
| ss_cold | -23.5 dB | -25.6 dB | -22.9 dB | -25.2 dB | 0.877-1.005 |
| ff_hot | -25.8 dB | -28.0 dB | -25.5 dB | -27.9 dB | 0.890-1.020 |

Each output carries what its X node carries: the followers themselves reject -64 to -68 dB (block
bench). The rest comes from bias currents that move with VDD at 2 MHz in the control-current mirror
and the Y port. Before the followers were changed, VLP read -9.5 dB at tt and hp_gain spanned 0.63-1.32.

HP THD at code 15 and 2 MHz (bench hp_thd): +-5 uA gives 1.55 % at tt, 1.61 % at ss_cold and 1.36 %
at ff_hot; 5 uA peak-to-peak gives 0.77, 0.79 and 0.68 %. Before the change, +-5 uA gave 8.4 % at
ss_cold.

### Drawn core
`make layout` runs `layout/core.tcl` in batch Magic and writes the GDS of each cell under
`build/layout/` (with EXTBlock added over the zfollower's rppd by `layout/extblock.py`), then
`layout/extract.tcl` writes bosvc_ystage's own extracted netlist: Magic's extraction of its GDS, with
each isolated p-well added as the kit's isolbox sized from the drawn nBuLay. The devices come from the
kit's generators; the script places them in rows with common-centroid matching, dummies at the row
ends and the generators' guard rings as substrate ties, and wires them with metal2 stubs to metal3
tracks. PNGs of the cells (`make png`): `doc/layout_bosvc_ystage.png`, `doc/layout_bosvc_yxmirror.png`,
`doc/layout_bosvc_zfollower.png`, `doc/layout_bosvc_idac.png`.

| cell | size (um) | area (um2) | matching |
|---|---|---|---|
| bosvc_ystage | 35.4 x 15.6 | 551 | M1 in two halves about M2, each device in its own isolated p-well |
| bosvc_yxmirror | 56.6 x 28.6 | 1618 | M3/M4 in one row, AABBBBAA with shared sources, dummies at both ends |
| bosvc_zfollower | 113.3 x 45.2 | 5119 | input pair and mirror load each ABBA in one row, bias row in common centroid |
| bosvc_idac | 268.4 x 82.4 | 22115 | output sinks X Y N N Y X about their diode; DAC units about the reference in two mirrored halves; PMOS mirror P1 P2 P2 P1 |

The four cells add up to 0.0294 mm2; they are drawn as separate cells and not yet placed together.
The script prints its margins to the two kit rules that the specification names (the kit's deck
judges them in signoff's drc): N+ at most 2.16 um from a p+ tie in ystage, 4.25 um in idac and
3.61 um in zfollower (LU.b asks 20 um; yxmirror holds no NMOS), and at least 0.30 um beside a metal3
line wider than 0.39 um (0.24 um asked).

Extracted wiring capacitance on the nets between blocks (sum of the capacitors on the net in the pex
netlists of `signoff run signoff/bosvc_core.toml`, by `layout/netcap.py`; the top-level estimate is
added in the simulations):

| net | drawn | estimate at the top level |
|---|---|---|
| X1 (yxmirror OUT, zfollower IN, idac ICX) | 3.9 + 22.1 + 7.1 = 33 fF | 20 fF |
| D (ystage D, yxmirror IN) | 7.0 + 75.0 = 82 fF | 20 fF |
| Y (ystage Y, idac ICY) | 0.0 + 6.7 = 7 fF, and the isolated p-wells' junctions as isolbox | 30 fF |

X1 thus carries 53 fF of wiring, well under the 0.4 pF at which the ratio at ss_cold with x = -0.05
would fall to 6 (review finding F3).

signoff's lvs refuses bosvc_ystage's schematic, which holds the isolbox; that item is a 'tool:' row
in `signoff/pending`, and `make ystage-lvs` stands in (netgen with the kit's setup matches Magic's
MOS devices, shorted dummies dropped, and the isolbox lines against the schematic; it does not show
that each nBuLay is tied to VDD). The other three cells pass signoff's lvs.

### Crossings and review runs (outside CI)
`make crossings` (2026-12-24, extracted core, no mismatch) runs every bench that a row uses at five
more corners: ss hot (3.0 V, 125 C, res/cap wcs), ff cold (3.6 V, -40 C, bcs), ff hot at 3.0 V
(bcs), and passives against transistors (ss, 3.0 V, -40 C with res/cap bcs; ff, 3.6 V, 125 C with
res/cap wcs). Every row held there but the stretch rejection rows (-23.5 dB for VLP at ss hot). Least
margins: lp_corner_top_dc 1.393 MHz at ff cold with x = -0.05 (limit 1.4; it read 1.402 before the
follower's Miller capacitor grew to 2.90 pF); hp_thd 2.47 % at ff cold (3.07 % with the shared
follower); corner_ratio_dc 6.39 (ss with fast passives); ib_pm 60.9 deg at ff cold; power 1.80 mW at
ff with slow passives (the row is held at tt).

`make r8` (2026-12-24, extracted core), design review R8: recovery to within 5 mV after the input
sits at twice its class-A range for 20 us: code 15, +10 uA: 0.67-0.94 us; -10 uA: 0.60-0.74 us;
code 4, -6.4 uA: 1.13-1.27 us; code 4, +6.4 uA (M1 cut off, Y drifts until Icon pulls it back
through C_t): 9.2-12.6 us, the slowest case. Code change 15 to 1: both outputs settle in 2.6-2.7 us;
1 to 15: 0.82-0.88 us. No limit is set for these; recorded only.

Plots (`make buck`, `make transfer`, runs at tt with the extracted core): `doc/buck_tt.png` (both
outputs on a 2 MHz buck ripple at code 4) and `doc/transfer_tt.png` (the .ac of both outputs at codes
15 and 4 against the ideal transfers with C1 and r_Y alone; the LP corner at code 15 sits 11 % below
that ideal, from C_Y, the source's 1 pF, Z_Y2 and the X, mirror and follower poles).

## Ports (top level `bosvc VDD VSS VREF IREF IIN D3 D2 D1 D0 VLP VHP`)

| port | kind | meaning |
|---|---|---|
| VDD, VSS | supply | 3.0-3.6 V |
| VREF | in | mid-rail reference, VDD/2 from the host's buffer. It carries Icon/4 - I_in (the replica current out of the IP, less R1's and R2's signal current into it): the host's buffer must sink up to 12 uA and source up to 5 uA, with an output impedance no higher than 100 Ohm over the signal band (the benches' value) |
| IREF | in | PTAT reference, 5 uA at 27 C (5 uA x T/300.15 K), pushed into the pin |
| IIN | in | sensed current, I_in > 0 into the pin; linear range, DC included: +-min(0.8 Icon(code), 5 uA). The corner rows hold for a DC part from -0.05 to +0.4 x Icon(code); see below. At the range's edge (+-5 uA at 2 MHz, code 15) the HP THD is at most 1.61 %, and 0.79 % at 5 uA peak-to-peak (three corners, extracted core) |
| D3..D0 | in | static code, 3.3 V CMOS levels; code 0 behaves as code 1 |
| VLP, VHP | out | low-pass and high-pass voltages around VREF, each into 10 pF. Supply rejection at 2 MHz: -23.5 dB (VLP) and -25.6 dB (VHP) at worst |

The sensed current's DC moves the corner, because M1 carries Icon - I_dc. LP corner at code 15 and
the ratio of codes 15 and 1 against the DC share x = I_dc/Icon(code) (`signoff sim signoff/bosvc.toml
lp_dc --corner tt,ss_cold,ff_hot --at xdc=...`, extracted core, 2026-12-24):

| x = I_dc/Icon | -0.1 | -0.05 | 0 | +0.1 | +0.2 | +0.3 | +0.4 | +0.5 |
|---|---|---|---|---|---|---|---|---|
| f_top at tt (MHz) | 1.28 | 1.24 | 1.21 | 1.14 | 1.06 | 0.98 | 0.89 | 0.79 |
| f_top at ss_cold / ff_hot (MHz) | 1.10 / 1.41 | 1.07 / 1.38 | 1.04 / 1.34 | 0.98 / 1.26 | 0.92 / 1.17 | 0.85 / 1.08 | 0.77 / 0.98 | 0.69 / 0.87 |
| ratio, worst corner | 6.23 | 6.30 | 6.37 | 6.53 | 6.72 | 6.94 | 7.20 | 7.52 |

Rated for the corner rows: x from -0.05 to +0.4 (rows lp_corner_top_dc and corner_ratio_dc).

## Tools the project needs
- `signoff`, the project's sign-off command: only SIGNOFF PASS is signed off. Its last line is the
  verdict; SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice (45 here), Magic and netgen, KLayout's Python module in `$PYTHON_EXE`, the IHP SG13G2 kit
  under `$PDK_ROOT` (`/opt/pdk`), Python 3 with the packages of `requirements.txt`, GNU make.

## Two commands on a fresh machine
- `make demo`: installs the Python packages, draws the core and runs the main job, the buck bench at
  tt, writing `doc/buck_tt.png`.
- `make check`: installs the Python packages and passes the tests: pytest on the measurement code,
  the drawn core built from its script with the ystage stand-in match, then `signoff run` whole on
  each configuration in `signoff/` (about 6 minutes on 8 cores). This is the project's test command;
  `.ci/run` installs what it needs and calls it.

While designing: `make sim BENCH=lp_ac CORNER=tt`; `make transfer` prints the ideal-transfer comparison;
`make crossings` and `make r8` run the crossings and the overload and code-change runs outside CI.

## Layout of the repository
- `cells/`: one leaf block a file (`bosvc_ystage`, `bosvc_yxmirror`, `bosvc_zfollower`,
  `bosvc_ibuffer`, `bosvc_hpfollower`, `bosvc_idac`) and the top `bosvc.spice`.
- `layout/`: `core.tcl` (the Magic script that draws the core), `extract.tcl` (bosvc_ystage's
  extracted netlist), `extblock.py` (EXTBlock over the rppd), `png.py` and `netcap.py` (reports).
- `benches/`: plain ngspice decks, one per bench, and the shared bench sources (`sources.inc`, made
  of `host.inc`, `ip.inc` and `codepins.inc`; `iref.inc` inside the host).
- `bosvc/`: Python: `measure.py` (corner, loop gain and phase margin, THD, Fourier gain, ripple,
  offset, settling), `ideal.py` (the ideal transfers), `post.py` (the benches' figures), `plots.py`.
- `tests/`: pytest cases (`tests/cases/` inputs written here), `tests/faults/` planted bugs.
- `signoff/`: `bosvc.limits.toml` and `bosvc_core.limits.toml` (equal copies of the locked limits),
  `bosvc.toml` (the whole filter), `bosvc_core.toml` (the drawn core: drc, lvs, pex and its own
  corner row), `pending`, `crossings/`.
- `doc/`: `design-notes.md` (design failures, cause and fix), `design_review.rst` (the review's
  findings, their fixes and runs), the PNG plots.
