* detector law fit must fail: no steps were measured
R1 a 0 1k
V1 a 0 0
.control
set num_threads=1
op
let law_dbm = vector(4)
let law_rf_mv = vector(4)
let law_dbm[0] = -60
let law_dbm[1] = -52.5
let law_dbm[2] = -45
let law_dbm[3] = -40
source benches/detector_law_fit.ctl
echo "detector_fit_missing: a fit was printed without steps"
quit 0
.endc
.end
