* detector law fit must fail: the step falls between the two top levels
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
let law_step_mv[1] = 0.5
let law_step_mv[2] = 3
let law_step_mv[3] = 2
source benches/detector_law_fit.ctl
echo "detector_fit_falling: a fit was printed for a falling step"
quit 0
.endc
.end
