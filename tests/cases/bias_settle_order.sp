* startup figures on known waveforms, ramp slower than the release
.param tramp=20u tpdon=50u trelease=60u tstop=90u
Itail 0 tail pwl(0 0 5u 0 24u 4.8u 32u 4u 50u 4u 50.01u 0 60u 0 62u 4u 90u 4u)
Vtail tail 0 0
Idac 0 dac pwl(0 0 2u 0 32u 1u 50u 1u 50.01u 0 60u 0 63u 1u 90u 1u)
Vdac dac 0 0
Rtail tail 0 1k
Rdac dac 0 1k
.csparam tramp={tramp} tpdon={tpdon} trelease={trelease} tstop={tstop}
.control
set num_threads=1
tran 10n 90u 0 50n
source benches/startup_figures.ctl

* expected: ramp 10.0, release 1.9, DAC worst 11.7 us
let failures = 0
if abs(ramp_us - 10.0) > 0.1
  let failures = failures + 1
end
if abs(release_us - 1.9) > 0.1
  let failures = failures + 1
end
if abs(settle_us - 10.0) > 0.1
  let failures = failures + 1
end
if abs(vbn_settle_us - 11.7) > 0.1
  let failures = failures + 1
end
if failures > 0
  echo "bias_settle_order: FAIL"
  quit 1
end
echo "bias_settle_order: pass"
quit 0
.endc
.end
