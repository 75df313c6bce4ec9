* RF level for a 1 mV envelope step, from law_dbm, law_step_mv and law_rf_mv
.control

* Steps must be positive and rise with the level, so a failed or garbled run stops here.
let fit_count = length(law_dbm)
let fit_steps = 0
let fit_steps = law_step_mv
if length(fit_steps) <> fit_count
  echo "detector_law: step and level counts differ"
  quit 1
end
if fit_count < 2
  echo "detector_law: fewer than two levels"
  quit 1
end
let fit_index = 0
while fit_index < fit_count
  if law_step_mv[fit_index] <= 0
    echo "detector_law: no positive step at level $&fit_index"
    quit 1
  end
  if fit_index > 0
    if law_dbm[fit_index] <= law_dbm[fit_index - 1]
      echo "detector_law: levels are not in rising order"
      quit 1
    end
    if law_step_mv[fit_index] <= law_step_mv[fit_index - 1]
      echo "detector_law: step does not rise with the level"
      quit 1
    end
  end
  let fit_index = fit_index + 1
end

* linear in dB between the two levels that bracket 1 mV
let rf_1mv_dbm = 1000
let fit_index = 0
while fit_index < fit_count - 1
  let fit_low = law_step_mv[fit_index]
  let fit_high = law_step_mv[fit_index + 1]
  if fit_low <= 1
    if fit_high >= 1
      let fit_low_db = 20 * ln(fit_low) / ln(10)
      let fit_high_db = 20 * ln(fit_high) / ln(10)
      let fit_span = law_dbm[fit_index + 1] - law_dbm[fit_index]
      let rf_1mv_dbm = law_dbm[fit_index] - fit_low_db * fit_span / (fit_high_db - fit_low_db)
    end
  end
  let fit_index = fit_index + 1
end
if rf_1mv_dbm > 999
  echo "detector_law: 1 mV is not bracketed by the levels"
  quit 1
end

let fit_index = 0
while fit_index < fit_count
  let fit_level = law_dbm[fit_index]
  let fit_rf = law_rf_mv[fit_index]
  let fit_step = law_step_mv[fit_index]
  echo "level_dbm_$&fit_index = $&fit_level"
  echo "rf_in_mv_$&fit_index = $&fit_rf"
  echo "step_mv_$&fit_index = $&fit_step"
  let fit_index = fit_index + 1
end
echo "rf_1mv_dbm = $&rf_1mv_dbm"
.endc
