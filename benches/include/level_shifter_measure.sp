* level shifter leakage and delays: shifters on supplies vup_i, vup_o, vdown_i and vdown_o, inputs
* up_a and down_a starting low or high as the parameter state sets, edges at about 10 and 25 ns

.control
set num_threads=1
let broken = 0

* leakage from an operating point in each input state: up low, up high, down low, down high
* A state counts only when both outputs of both shifters sit at their rails.
let leaks = vector(4)*0
let state = 0
while state lt 2
  alterparam state = $&state
  setplot const
  destroy all
  reset
  op
  let up_na = -(i(vup_i) + i(vup_o))*1e9
  let down_na = -(i(vdown_i) + i(vdown_o))*1e9
  let miss = abs(v(up_y)/v(up_o) - state) + abs(v(up_yb)/v(up_o) + state - 1)
  let miss = miss + abs(v(down_y)/v(down_o) - state) + abs(v(down_yb)/v(down_o) + state - 1)
  set got_up = "$&up_na"
  set got_down = "$&down_na"
  set got_miss = "$&miss"
  setplot const
  let up_value = -1e30
  let up_value = $got_up
  let down_value = -1e30
  let down_value = $got_down
  let miss_value = 1e30
  let miss_value = $got_miss
  if up_value lt -1e29 or down_value lt -1e29 or miss_value gt 1e29
    echo "level_shifter_measure: no operating point in state $&state"
    let broken = 1
  end
  if miss_value gt 0.2
    echo "level_shifter_measure: outputs off their rails in state $&state"
    let broken = 1
  end
  let leaks[state] = up_value
  let leaks[state + 2] = down_value
  let state = state + 1
end
if broken eq 0
  let leak_up_low_na = leaks[0]
  let leak_up_high_na = leaks[1]
  let leak_down_low_na = leaks[2]
  let leak_down_high_na = leaks[3]
  let leakage_na = vecmax(leaks)
  echo "leak_up_low_na = $&leak_up_low_na"
  echo "leak_up_high_na = $&leak_up_high_na"
  echo "leak_down_low_na = $&leak_down_low_na"
  echo "leak_down_high_na = $&leak_down_high_na"
  echo "leakage_na = $&leakage_na"
end

* delays from the input at half its supply to an output at half its own
* Each output edge must come after its input edge and, for the rising input, before the falling one.
alterparam state = 0
setplot const
destroy all
reset
tran 1p 40n 0 5p
let worst = 0
foreach side up down
  let half_in = v({$side}_i)[0]/2
  let half_out = v({$side}_o)[0]/2
  let ta_rise = -1
  let ta_fall = -1
  meas tran ta_rise when v({$side}_a)=$&half_in rise=1
  meas tran ta_fall when v({$side}_a)=$&half_in fall=1
  let ty_rise = -1
  let ty_fall = -1
  let tyb_fall = -1
  let tyb_rise = -1
  if ta_rise gt 0 and ta_fall gt ta_rise
    meas tran ty_rise when v({$side}_y)=$&half_out rise=1 td=$&ta_rise
    meas tran ty_fall when v({$side}_y)=$&half_out fall=1 td=$&ta_fall
    meas tran tyb_fall when v({$side}_yb)=$&half_out fall=1 td=$&ta_rise
    meas tran tyb_rise when v({$side}_yb)=$&half_out rise=1 td=$&ta_fall
  else
    echo "level_shifter_measure: no input edges on $side"
    let broken = 1
  end
  if ty_rise gt ta_rise and ty_rise lt ta_fall and tyb_fall gt ta_rise and tyb_fall lt ta_fall
    let y_rise_ps = (ty_rise - ta_rise)*1e12
    let yb_fall_ps = (tyb_fall - ta_rise)*1e12
    echo "{$side}_y_rise_ps = $&y_rise_ps"
    echo "{$side}_yb_fall_ps = $&yb_fall_ps"
    let worst = max(worst, max(y_rise_ps, yb_fall_ps))
  else
    echo "level_shifter_measure: $side outputs do not follow the rising input"
    let broken = 1
  end
  if ty_fall gt ta_fall and tyb_rise gt ta_fall
    let y_fall_ps = (ty_fall - ta_fall)*1e12
    let yb_rise_ps = (tyb_rise - ta_fall)*1e12
    echo "{$side}_y_fall_ps = $&y_fall_ps"
    echo "{$side}_yb_rise_ps = $&yb_rise_ps"
    let worst = max(worst, max(y_fall_ps, yb_rise_ps))
  else
    echo "level_shifter_measure: $side outputs do not follow the falling input"
    let broken = 1
  end
end
if broken eq 0
  let delay_ps = worst
  echo "delay_ps = $&delay_ps"
else
  quit 1
end
.endc
