* startup figures from i(vtail) and i(vdac), shared by benches/startup.sp and its tests
.control

* settle_time is the last exit from the tolerance band, measured from the event.
* A failed meas keeps its old value, so each result starts as a sentinel and is checked.
let settle_case = 0
let settle_results = vector(4)

* case 0: tail after the ramp (5%), case 1: tail after release (5%)
* case 2: DAC sink after the ramp (1%), case 3: DAC sink after release (1%)
while settle_case < 4
  let settle_signal = 0
  if settle_case < 2
    let settle_signal = i(vtail)
    let settle_tolerance = 0.05
  else
    let settle_signal = i(vdac)
    let settle_tolerance = 0.01
  end
  if settle_case % 2 = 0
    let settle_start = 0
    let settle_event = tramp
    let settle_stop = tpdon
  else
    let settle_start = trelease
    let settle_event = trelease
    let settle_stop = tstop
  end
  if length(settle_signal) < 10
    echo "startup: no waveform for case $&settle_case"
    quit 1
  end
  let settle_hold = settle_stop - 2e-6
  let settle_early = settle_stop - 4e-6

  let settle_final = 0
  let settle_before = 0
  meas tran settle_final avg settle_signal from=$&settle_hold to=$&settle_stop
  meas tran settle_before avg settle_signal from=$&settle_early to=$&settle_hold
  if settle_final <= 0
    echo "startup: no positive final current in case $&settle_case"
    quit 1
  end
  if abs(settle_before / settle_final - 1) > settle_tolerance / 5
    echo "startup: current still moving at the end of case $&settle_case"
    quit 1
  end

  let settle_error = abs(settle_signal / settle_final - 1)
  let settle_last = -1
  meas tran settle_last when settle_error=$&settle_tolerance cross=last from=$&settle_start to=$&settle_stop
  if settle_last < settle_start
    echo "startup: no settling edge found in case $&settle_case"
    quit 1
  end
  let settle_time = settle_last - settle_event
  if settle_time < 0
    let settle_time = 0
  end
  let settle_results[settle_case] = settle_time * 1e6
  let settle_case = settle_case + 1
end

let ramp_us = settle_results[0]
let release_us = settle_results[1]
let vbn_ramp_us = settle_results[2]
let vbn_release_us = settle_results[3]
let settle_us = ramp_us
if release_us > ramp_us
  let settle_us = release_us
end
let vbn_settle_us = vbn_ramp_us
if vbn_release_us > vbn_ramp_us
  let vbn_settle_us = vbn_release_us
end
let settle_tail = 0
meas tran settle_tail avg i(vtail) from=$&settle_hold to=$&settle_stop
let tail_ua = settle_tail * 1e6

echo "ramp_us = $&ramp_us"
echo "release_us = $&release_us"
echo "settle_us = $&settle_us"
echo "vbn_settle_us = $&vbn_settle_us"
echo "tail_ua = $&tail_ua"
.endc
