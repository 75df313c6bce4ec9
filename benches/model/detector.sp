* model bench: detector through the bench match at one level, loaded by the preamplifier

* 50 Ohm source behind the lossless L match, carrier gated by a cancelling copy, which
* cancels only when the bench's pulse is a whole number of carrier cycles
Vcarrier emf 0 sin(0 {amp} {fcarrier} {ton})
Vcancel emfgated emf sin(0 {-amp} {fcarrier} {ton + tpulse})
Rsource emfgated series 50
Lmatch series rfin 92n
Cmatch rfin 0 297f

Vdda vdda 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias vdda 0 pd pdb vbp vbn vb bias
Xdetector vdda 0 rfin vb vbn inp inn envelope_detector

* The trim DAC is left off the preamplifier's outputs: it moves neither input by a
* measurable amount and would triple the run time.
Xpreamp vdda 0 inp inn outp outn vbp preamp

* the start-up node floats at DC, so the operating point is steered to the running state
.nodeset v(xbias.vbnc)=0.47 v(xbias.vbp)=0.75 v(xbias.xs)=0

* Gear at a fixed step limit that the bench sets (tstepmax). The rectified step converges
* only in first order in the step: at fast_hot near a 1 mV step it read 4.5%, 2.3% and 1.1%
* above its value extrapolated to zero step at limits of 5, 2.5 and 1.25 ps, and ngspice's
* own step control at trtol 0.3 read up to 36% high. The bench runs each level at two
* limits and extrapolates.
.option method=gear

.control
set num_threads=1
save v(rfin) v(inp) v(inn) v(vbn)
tran 10n $&tstop 0 $&tstepmax

let diff = v(inp) - v(inn)
let t_base = ton - 0.01u
let t_off = ton + tpulse
let t_settled = t_off - 0.2u

* sentinels, because a failed measure keeps the old value
let base = 1e30
let settled = 1e30
let rf_peak = -1
let vbn_start = -1
meas tran vbn_start find v(vbn) at=0.02u
meas tran base avg diff from=0.02u to=$&t_base
meas tran settled avg diff from=$&t_settled to=$&t_off
meas tran rf_peak max v(rfin) from=$&t_settled to=$&t_off
if vbn_start < 0.3
  echo "model detector: bias is off at the start"
  quit 1
end
if base > 1e29 | settled > 1e29 | rf_peak < 0
  echo "model detector: a level was not measured"
  quit 1
end

* rise to 63% after the carrier starts, fall to 37% after it stops
let step = settled - base
let rise_level = base + 0.632 * step
let fall_level = base + 0.368 * step
let t_rise = -1
let t_fall = -1
meas tran t_rise when diff=$&rise_level rise=1 from=$&ton
meas tran t_fall when diff=$&fall_level fall=1 from=$&t_off

* A crossing that is not found prints -1; the fit judges the levels whose times it uses.
let step_mv = step * 1e3
let rfin_mv = rf_peak * 1e3
let rise_us = -1
let fall_us = -1
if t_rise > 0
  let rise_us = (t_rise - ton) * 1e6
end
if t_fall > 0
  let fall_us = (t_fall - t_off) * 1e6
end
echo "step_mv = $&step_mv"
echo "rfin_mv = $&rfin_mv"
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
.endc
