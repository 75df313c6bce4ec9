* detector lag on known waveforms: a common mode that overshoots and falls back 4 mV reads -4 mV
.param trelease=60u tstop=120u lag_search=22u
Vp inp 0 pwl(0 0 60u 0 82u 0.3 100u 0.296 120u 0.296)
Vn inn 0 pwl(0 0 60u 0 82u 0.3 100u 0.296 120u 0.296)
Rp inp 0 1k
Rn inn 0 1k
.csparam trelease={trelease} tstop={tstop} lag_search={lag_search}
.control
set num_threads=1
tran 10n 120u 0 50n
source benches/detector_lag.ctl
if abs(cm_lag_mv + 4.0) > 0.01 | abs(diff_lag_mv) > 0.01
  echo "FAIL: cm_lag_mv $&cm_lag_mv (-4.0), diff_lag_mv $&diff_lag_mv (0)"
  quit 1
end
echo "PASS detector_lag_falling"
quit 0
.endc
.end
