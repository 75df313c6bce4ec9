* level_shifter supply current in both states, ff at 70 C, both supply crossings
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include build/netlist/level_shifter.spice
.temp 70
.param vddi=1.7 vddo=1.9
Vddi vddi 0 {vddi}
Vddo vddo 0 {vddo}
Vin source 0 pwl(0 0 1u 0 1.002u {vddi})
Rin source a 1k
Xshift a y yb vddi vddo 0 level_shifter
Cy y 0 10f
Cyb yb 0 10f

.control
set num_threads=1
let case = 0
let failures = 0
while case < 2
  if case = 1
    alterparam vddi = 1.9
    alterparam vddo = 1.7
    reset
  end
  tran 1n 2u
  let iddo = -i(vddo)
  let iddi = -i(vddi)
  let low_na = -1
  let high_na = -1
  let input_low_na = -1
  let input_high_na = -1
  meas tran low_na avg iddo from=0.5u to=0.95u
  meas tran high_na avg iddo from=1.5u to=1.95u
  meas tran input_low_na avg iddi from=0.5u to=0.95u
  meas tran input_high_na avg iddi from=1.5u to=1.95u
  let low_na = low_na * 1e9
  let high_na = high_na * 1e9
  let input_low_na = input_low_na * 1e9
  let input_high_na = input_high_na * 1e9
  echo "case $&case: vddo_low_na = $&low_na vddo_high_na = $&high_na vddi_low_na = $&input_low_na vddi_high_na = $&input_high_na"
  if low_na < 0 or high_na < 0 or low_na > 5 or high_na > 5
    let failures = failures + 1
  end
  let case = case + 1
end
if failures > 0
  echo "level_shifter_leakage: FAIL"
  quit 1
end
echo "level_shifter_leakage: pass"
quit 0
.endc
.end
