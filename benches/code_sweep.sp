bosvc code_sweep: .ac of both outputs at codes 1 to 15, with R1 and R2 from their twins (outside CI)
.param code=15
.include benches/sources.inc
.include cells/bosvc.spice
Vdd vdd 0 {vdd}
Iin 0 isrc dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$n
  reset

  * r1 and r2 from the twins' operating point, carried into the ac plot as strings
  op
  let r1 = 0.1 / abs(i(vtw1))
  let r2 = 0.1 / abs(i(vtw2))
  set r1val = "$&r1"
  set r2val = "$&r2"

  ac dec 40 1k 100meg
  let zlp = v(vlp) - v(vref)
  let zhp = v(vhp) - v(vref)
  let r1 = real(zlp) * 0 + $r1val
  let r2 = real(zlp) * 0 + $r2val
  wrdata code_sweep_{$n}.txt zlp zhp r1 r2
end
.endc
.end
