bosvc psr_band: the VDD pin's ripple, and VREF's, on the outputs from 0.5 to 4 MHz, codes 4 and 15, no input
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0
.control
set wr_singlescale
set wr_vecnames
foreach c 4 15
  alterparam code=$c

  * the vdd pin alone, vref clean
  alterparam acrip=1
  alterparam acref=0
  reset
  ac oct 1 500k 4meg
  let zlp = v(vlp) - v(vref)
  let zhp = v(vhp) - v(vref)
  let zx1 = v(xdut.x1) - v(vref)
  let zx2 = v(xdut.x2) - v(vref)
  wrdata psr_band_{$c}.txt zlp zhp zx1 zx2

  * vref alone, as the host's buffer passes it
  alterparam acrip=0
  alterparam acref=1
  reset
  ac oct 1 500k 4meg
  let zlp = (v(vlp) - v(vref)) / v(vref)
  let zhp = (v(vhp) - v(vref)) / v(vref)
  wrdata psr_vref_{$c}.txt zlp zhp
end
.endc
.end
