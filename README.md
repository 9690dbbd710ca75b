# bosvc: current-input LP/HP filter IP (IHP SG13G2, sg13_hv)

bosvc takes the sensed inductor current of a buck converter and returns two voltages around a
mid-rail reference: a low-pass one for average-current telemetry and a high-pass one for the ripple.
Four static code pins set its corner. A code sweep on the extracted core (bench code_sweep, run by
`make datasheet`, 2026-12-24) measures the LP corner from 0.181 MHz at code 1 to 1.203 MHz at code
15 at tt, and from 0.163 to 1.331 MHz over the three locked corners. It is the LP/HP filter of
"Electronically tunable first order filters based on controllable second-generation voltage
conveyors" (Figure 3): two controllable second-generation voltage conveyors, R1 = R2 = 50 kOhm of
rppd and C1 = 20 pF of cap_cmim, here on one 3.0-3.6 V supply, -40..125 C, at transistor level on
the kit's sg13_hv devices. What sets it apart is the Y port: a common-gate NMOS whose r_Y = 1/g_Y is
tuned by a control current, with a replica biased from the same current so that Y sits on VREF, each
in an isolated p-well with its body on its own source.

    V_LP = VREF - R1 I_in / (1 + s C_t (r_Y + Z_Y2))
    V_HP = VREF - R2 I_in (C1/C_t) s C_t r_Y / (1 + s C_t (r_Y + Z_Y2))     (I_in > 0 into IIN)

Release 0.3 adds the Python model of errors and noise (`bosvc/model.py`), the ratings of the input
amplitude per code and of the sense source, and the datasheet. The first conveyor and its
control-current mirror are drawn in Magic (`layout/core.tcl`), and every row runs on their
extraction.

## Documents
- `doc/datasheet.rst`: the design, ports, rated conditions, every row's result with its run and
  source, the model against the transistors, the drawn core and the port note.
- `doc/design_review.rst`: the review's findings, each with its fix and the test or run that covers it.
- `doc/design-notes.md`: each design failure met, with its cause and fix.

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
between the blocks). The four blocks of the first row are the drawn core.

## Sign-off
`signoff` is the project's sign-off command, and only SIGNOFF PASS is signed off. CI runs
`signoff run` whole on each configuration in `signoff/`: `bosvc.toml` (kind models: every row of the
specification and the project's own, on the whole filter with the core extracted, and the model)
and `bosvc_core.toml` (kind analog: drc, lvs and pex of the four drawn cells and the core's own
corner row). The last line of each is its verdict. SIGNOFF OPEN means that all that failed stands
in `signoff/pending`, which CI prints, each item with its reason.

In the clean-clone CI run of release 0.3 (2026-12-24), `signoff run signoff/bosvc.toml` ends SIGNOFF
PASS: every row is met at every corner, the stretch rows included, the model's LP corner at code 15
lies within 0.21 % of the transistors' (model bench against lp_ac of the whole filter), and the
three planted faults are caught. `signoff run signoff/bosvc_core.toml` ends SIGNOFF OPEN: drc, pex
and the core's corner row pass for the four drawn cells, and lvs passes for three. The open item is
the lvs of bosvc_ystage, a 'tool:' row in `signoff/pending`: signoff 1.6c refuses the kit's isolbox
in its schematic, and `make ystage-lvs` stands in for it. `signoff run --release` (the release bars,
with nothing allowed open) prints SIGNOFF PASS for `bosvc.toml` and SIGNOFF FAIL for
`bosvc_core.toml`, failed on that lvs item and exiting 1, so the core is not released until
signoff's lvs accepts the isolbox. The datasheet lists every row with its figure.

## Tools the project needs
- `signoff`, the sign-off command above.
- ngspice (45 here), Magic and netgen, KLayout's Python module in `$PYTHON_EXE`, the IHP SG13G2 kit
  under `$PDK_ROOT` (`/opt/pdk`), Python 3 with the packages of `requirements.txt`, GNU make.

## Commands
- `make demo`: installs the Python packages, draws the core and runs the main job, the buck bench at
  tt, writing `doc/buck_tt.png`.
- `make check`: installs the Python packages and passes the tests: pytest, the drawn core built
  from its script with the ystage stand-in match, then `signoff run` whole on each configuration
  (about 7 minutes on 8 cores). This is the project's test command; `.ci/run` installs what it needs
  and calls it.
- While designing: `make sim BENCH=lp_ac CORNER=tt`.
- Outside CI, with their results recorded in the datasheet: `make datasheet` (the model across code,
  temperature, amplitude and frequency beside transistor points, and the datasheet's PNGs),
  `make sweep` (the corner at every code), `make crossings` (every row's bench at five more
  corners), `make r8` (overload and code change), `make transfer`, `make buck` and `make png`.

## Layout of the repository
- `cells/`: one leaf block a file (`bosvc_ystage`, `bosvc_yxmirror`, `bosvc_zfollower`,
  `bosvc_ibuffer`, `bosvc_hpfollower`, `bosvc_idac`) and the top `bosvc.spice`.
- `layout/`: `core.tcl` (the Magic script that draws the core), `extract.tcl` (bosvc_ystage's
  extracted netlist), `extblock.py` (EXTBlock over the rppd), `png.py` and `netcap.py` (reports).
- `benches/`: plain ngspice decks, one a bench, the shared bench sources (`sources.inc`, made of
  `host.inc`, `ip.inc` and `codepins.inc`; `iref.inc` inside the host), and `model/`, the model's
  block runs.
- `bosvc/`: Python: `model.py` (the model and its command bench), `measure.py` (corner, loop gain
  and phase margin, THD, Fourier gain, ripple, offset, settling), `ideal.py`, `post.py` (the
  benches' figures), `sweep.py`, `plots.py`, `sheet.py` (the datasheet's curves), `results.py` (the
  datasheet's results table).
- `tests/`: pytest cases (`tests/cases/` inputs written here), `tests/faults/` planted bugs.
- `signoff/`: `bosvc.limits.toml` and `bosvc_core.limits.toml` (equal copies of the locked limits),
  `bosvc.toml`, `bosvc_core.toml`, `pending`, `crossings/`.
- `doc/`: the datasheet, the review table, the design notes and the PNGs.
