* detector law fit must fail: every step is below 1 mV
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
let law_step_mv[0] = 0.01
let law_step_mv[1] = 0.05
let law_step_mv[2] = 0.3
let law_step_mv[3] = 0.9
source benches/detector_law_fit.ctl
echo "detector_fit_unbracketed: a fit was printed without a bracket"
quit 0
.endc
.end
