* detector common mode and difference still to come when the trim search starts
.control

* The search takes its first decision lag_search after power-down release (2 clocks of
* reset synchroniser and 20 of settle count), and 0.1 us before the run's end stands for the
* final value.
let lag_start = trelease + lag_search
let lag_end = tstop - 0.1u
let lag_cm = 1e30
let lag_cm_final = 1e30
let lag_diff = 1e30
let lag_diff_final = 1e30
let lag_cm_vec = (v(inp) + v(inn))/2
let lag_diff_vec = v(inp) - v(inn)
meas tran lag_cm find lag_cm_vec at=$&lag_start
meas tran lag_cm_final find lag_cm_vec at=$&lag_end
meas tran lag_diff find lag_diff_vec at=$&lag_start
meas tran lag_diff_final find lag_diff_vec at=$&lag_end
if lag_cm > 1e29 | lag_cm_final > 1e29 | lag_diff > 1e29 | lag_diff_final > 1e29
  echo "detector lag: no detector waveform at $&lag_start or $&lag_end"
  quit 1
end
let cm_lag_mv = (lag_cm_final - lag_cm) * 1e3
let diff_lag_mv = (lag_diff_final - lag_diff) * 1e3
echo "cm_lag_mv = $&cm_lag_mv"
echo "diff_lag_mv = $&diff_lag_mv"
.endc
