* PTAT reference, following vdd in a ramp
Biref 0 irefs I = 5e-6 * (temper + 273.15) / 300.15 * min(1, max(0, v(vdd) / {vdd}))
Viref irefs iref 0

* the source's 10 MOhm || 1 pF returns to a node that holds the pin's own dc, so it draws no dc from
* the reference
Eirb irb 0 iref 0 1
Rirl irb irl 1e9
Cirl irl 0 1
Eirr irr 0 irl 0 1
Rirs iref irr 10meg
Cirs iref irr 1p
