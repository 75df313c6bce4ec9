* detector lag, must fail: the run ends before the search starts, so there is nothing to measure
.param trelease=60u tstop=120u lag_search=22u
Vp inp 0 0.25
Vn inn 0 0.25
Rp inp 0 1k
Rn inn 0 1k
.csparam trelease={trelease} tstop={tstop} lag_search={lag_search}
.control
set num_threads=1
tran 10n 70u 0 50n
source benches/detector_lag.ctl
echo "cm_lag_mv printed from a run that ended at 70 us"
quit 0
.endc
.end
