* code bits
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}

* code pins at vdd or 0 through 1 kOhm
Ed0 d0s 0 vdd 0 {b0}
Rd0 d0s d0 1k
Ed1 d1s 0 vdd 0 {b1}
Rd1 d1s d1 1k
Ed2 d2s 0 vdd 0 {b2}
Rd2 d2s d2 1k
Ed3 d3s 0 vdd 0 {b3}
Rd3 d3s d3 1k
