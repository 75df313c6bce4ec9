* settled INP - INN, its idle value and the drift across the last two windows

.control
set num_threads=1
save v(inp) v(inn) v(emf) v(rfin)

* Match: the detector's input capacitance at the carrier, from the current into RF_IN, comes
* off the shunt cap, as it would on a board tuned to this block.
ac lin 1 $&frf $&frf
let omega = 2*pi*frf
let input = -1
let inflow = (v(emf) - v(rfin))/(rseries + j(omega*lseries))
let input = real(imag(inflow/v(rfin))/omega - cres)
if input < 0 | input > cres/2
  echo "envelope: input capacitance out of range"
  quit 1
end
let shunt = cres - input
alter cmatch = $&shunt
let cin_ff = input*1e15
echo "cin_ff = $&cin_ff"

tran 1n $&tstop 0 $&tstep
rusage trantime

let difference = v(inp) - v(inn)
let middle = (v(inp) + v(inn))/2
let t_late = tstop - twindow
let t_early = tstop - 2*twindow
let idle = -1e30
let idle_cm = -1e30
let late = -1e30
let early = -1e30
meas tran idle find difference at=0
meas tran idle_cm find middle at=0
meas tran late avg difference from=$&t_late to=$&tstop
meas tran early avg difference from=$&t_early to=$&t_late
if idle < -1e29 | late < -1e29 | early < -1e29 | idle_cm < -1e29
  echo "envelope: no INP - INN waveform"
  quit 1
end

* Outputs near a rail mean the followers or their sinks are not running.
if idle_cm < 0.05 | idle_cm > supply - 0.05
  echo "envelope: outputs idle at $&idle_cm V, not biased"
  quit 1
end

* The last window must have settled to 2% of the step, else the figure would read low.
let step = late - idle
let drift = late - early
if abs(drift) > 0.02*abs(step)
  let drift_mv = drift*1e3
  echo "envelope: not settled, last windows differ by $&drift_mv mV"
  quit 1
end

let idle_mv = idle*1e3
let envelope_mv = step*1e3
echo "idle_mv = $&idle_mv"
echo "envelope_mv = $&envelope_mv"
.endc
