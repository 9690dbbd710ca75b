* bosvc bench source: the PTAT reference current IREF (a deck drives node vdd).
* 5 uA x T/300.15 K, written on temper, into the pin through the ammeter Viref; its 10 MOhm || 1 pF
* source impedance returns to the pin's own operating point (a node held at the pin's DC voltage from
* the operating point on), so it puts no DC error into the reference. It follows vdd in a ramp.
Biref 0 irefs I = 5e-6 * (temper + 273.15) / 300.15 * min(1, max(0, v(vdd) / {vdd}))
Viref irefs iref 0
Eirb irb 0 iref 0 1
Rirl irb irl 1e9
Cirl irl 0 1
Eirr irr 0 irl 0 1
Rirs iref irr 10meg
Cirs iref irr 1p
