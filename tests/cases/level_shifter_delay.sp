* level_shifter delay, ss at 0 C, both supply crossings
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/netlist/level_shifter.spice
.temp 0
.param vddi=1.7 vddo=1.9
Vddi vddi 0 {vddi}
Vddo vddo 0 {vddo}
Vin source 0 pwl(0 0 100n 0 102n {vddi} 200n {vddi} 202n 0)
Rin source a 1k
Xshift a y yb vddi vddo 0 level_shifter
Cy y 0 10f
Cyb yb 0 10f

.control
set num_threads=1
let case = 0
let failures = 0
let half_in = 0.85
let half_out = 0.95
while case < 2
  if case = 1
    alterparam vddi = 1.9
    alterparam vddo = 1.7
    reset
    let half_in = 0.95
    let half_out = 0.85
  end
  tran 0.1n 300n
  let rise_ns = -1
  let fall_ns = -1
  let yb_fall_ns = -1
  let yb_rise_ns = -1
  meas tran rise_ns trig v(a) val=$&half_in rise=1 targ v(y) val=$&half_out rise=1
  meas tran fall_ns trig v(a) val=$&half_in fall=1 targ v(y) val=$&half_out fall=1
  meas tran yb_fall_ns trig v(a) val=$&half_in rise=1 targ v(yb) val=$&half_out fall=1
  meas tran yb_rise_ns trig v(a) val=$&half_in fall=1 targ v(yb) val=$&half_out rise=1
  let rise_ns = rise_ns * 1e9
  let fall_ns = fall_ns * 1e9
  let yb_fall_ns = yb_fall_ns * 1e9
  let yb_rise_ns = yb_rise_ns * 1e9
  echo "case $&case: y_rise_ns = $&rise_ns y_fall_ns = $&fall_ns yb_fall_ns = $&yb_fall_ns yb_rise_ns = $&yb_rise_ns"
  if rise_ns <= 0 or fall_ns <= 0 or yb_fall_ns <= 0 or yb_rise_ns <= 0
    let failures = failures + 1
  end
  if rise_ns > 20 or fall_ns > 20 or yb_fall_ns > 20 or yb_rise_ns > 20
    let failures = failures + 1
  end
  let case = case + 1
end
if failures > 0
  echo "level_shifter_delay: FAIL"
  quit 1
end
echo "level_shifter_delay: pass"
quit 0
.endc
.end
