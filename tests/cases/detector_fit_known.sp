* detector law fit on a square law, 1 mV at -50 dBm
R1 a 0 1k
V1 a 0 0
.control
set num_threads=1
op
let law_dbm = vector(4)
let law_step_mv = vector(4)
let law_rf_mv = vector(4)
let law_dbm[0] = -60
let law_dbm[1] = -52.5
let law_dbm[2] = -45
let law_dbm[3] = -40
let law_step_mv[0] = 0.1
let law_step_mv[1] = 0.562341
let law_step_mv[2] = 3.16228
let law_step_mv[3] = 10
source benches/detector_law_fit.ctl
if abs(rf_1mv_dbm - (-50)) > 0.01
  echo "detector_fit_known: FAIL"
  quit 1
end
echo "detector_fit_known: pass"
quit 0
.endc
.end
