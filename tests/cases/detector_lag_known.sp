* detector lag on known waveforms: the common mode still rises 6 mV after the search starts, the difference falls 0.5 mV
.param trelease=60u tstop=120u lag_search=22u
* common mode 0.250 V at 82 us, 0.256 V at the end; difference +1 mV at 82 us, +0.5 mV at the end
Vp inp 0 pwl(0 0 60u 0 82u 0.2505 100u 0.25625 120u 0.25625)
Vn inn 0 pwl(0 0 60u 0 82u 0.2495 100u 0.25575 120u 0.25575)
Rp inp 0 1k
Rn inn 0 1k
.csparam trelease={trelease} tstop={tstop} lag_search={lag_search}
.control
set num_threads=1
tran 10n 120u 0 50n
source benches/detector_lag.ctl
if abs(cm_lag_mv - 6.0) > 0.01 | abs(diff_lag_mv + 0.5) > 0.01
  echo "FAIL: cm_lag_mv $&cm_lag_mv (6.0), diff_lag_mv $&diff_lag_mv (-0.5)"
  quit 1
end
echo "PASS detector_lag_known"
quit 0
.endc
.end
