bosvc noise: input-referred current noise at 100 kHz, code 15, from .noise
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
* the source's 10 MOhm shunt (0.04 pA/rtHz) stays in the figure
noise v(vlp, vref) iin dec 20 10k 1meg
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise.txt inoise onoise
.endc
.end
