* bosvc host pins shared by the benches: the code pins and the PTAT reference current.
* A deck sets .param code before this include and drives node vdd.
* - D3..D0: the code's bits at vdd or 0 through 1 kOhm (they follow vdd during a supply ramp).
* - IREF: a PTAT reference, 5 uA x T/300.15 K, written on temper, through the ammeter Viref; its
*   10 MOhm || 1 pF source impedance returns to the pin's own operating point (a node held at the
*   pin's DC voltage from the operating point on), so it puts no DC error into the reference.
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}

* IREF: PTAT current into the pin, with its source impedance returned to the pin's operating point
Biref 0 irefs I = 5e-6 * (temper + 273.15) / 300.15 * min(1, max(0, v(vdd) / {vdd}))
Viref irefs iref 0
Eirb irb 0 iref 0 1
Rirl irb irl 1e9
Cirl irl 0 1
Eirr irr 0 irl 0 1
Rirs iref irr 10meg
Cirs iref irr 1p

* code pins
Ed0 d0s 0 vdd 0 {b0}
Rd0 d0s d0 1k
Ed1 d1s 0 vdd 0 {b1}
Rd1 d1s d1 1k
Ed2 d2s 0 vdd 0 {b2}
Rd2 d2s d2 1k
Ed3 d3s 0 vdd 0 {b3}
Rd3 d3s d3 1k

