* bias start-up figures from i(vunit), with trelease and tstop from .csparam

.control

* A failed meas keeps its old value, so each result starts as a sentinel and is checked.
let startup_signal = 0
let startup_signal = i(vunit)
if length(startup_signal) < 10
  echo "bias_startup: no unit current waveform"
  quit 1
end

* final current over the last 2 us, compared with the 2 us before
let startup_hold = tstop - 2e-6
let startup_early = tstop - 4e-6
let startup_final = 0
let startup_before = 0
meas tran startup_final avg startup_signal from=$&startup_hold to=$&tstop
meas tran startup_before avg startup_signal from=$&startup_early to=$&startup_hold
if startup_final <= 0
  echo "bias_startup: no positive final unit current"
  quit 1
end
if abs(startup_before / startup_final - 1) > 0.002
  echo "bias_startup: unit current still moving at the end"
  quit 1
end

* power-down must hold the unit off until the release
let startup_off_start = trelease - 2e-6
let startup_off = 1
meas tran startup_off avg startup_signal from=$&startup_off_start to=$&trelease
if abs(startup_off) > 0.01 * startup_final
  echo "bias_startup: unit current flows before the release"
  quit 1
end

* settling: the last exit from the 1% band after the release
let startup_error = abs(startup_signal / startup_final - 1)
let startup_last = -1
meas tran startup_last when startup_error=0.01 cross=last from=$&trelease to=$&tstop
if startup_last < trelease
  echo "bias_startup: no settling edge after the release"
  quit 1
end

let settle_us = (startup_last - trelease) * 1e6
let unit_na = startup_final * 1e9
echo "settle_us = $&settle_us"
echo "unit_na = $&unit_na"
.endc
