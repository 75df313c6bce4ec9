* the injected noise's known cases, read from the transient just run: each must give kT/C

.control
if $?window_first = 0 | $?window_offset = 0 | $?window_steps = 0
  echo "comparator_noise: the noise was not injected"
  quit 1
end

* With 100 windows or more, each tolerance below is at least four standard deviations
* of its statistical spread.
if $window_count < 100
  echo "comparator_noise: $window_count judged edges are too few for the known cases"
  quit 1
end
set noise_plot = $curplot

* 1 MOhm on 100 fF over the judged part of the run, less the slow steps' own loss
let check_from = $window_first
let check_to = $window_first + ($window_count - 1)*$window_pitch
let check_slow_rms = -1
meas tran check_slow_rms rms v(check_slow) from=$&check_from to=$&check_to
let hold = slow_step/(2*check_slow_r*check_slow_c)
let known = sqrt(1.380649e-23*$kelvin/check_slow_c*tanh(hold)/hold)
let check_slow_ratio = -1
let check_slow_ratio = check_slow_rms/known
echo "check_slow_ratio = $&check_slow_ratio"
if check_slow_rms le 0 | check_slow_ratio < 0.85 | check_slow_ratio > 1.15
  echo "comparator_noise: 1 MOhm on 100 fF gives $&check_slow_rms V rms against $&known V"
  quit 1
end

* four reset switches on 200 fF, read 1 ns before the end of each window, where their
* 1 ns time constant has long settled and the drivers have not yet wound down
setplot new
let check_at = $window_first + vector($window_count)*$window_pitch + $window_offset
let check_at = check_at + $window_steps*window_step - 1n
setscale check_at
let check_sum = 0
foreach node check_fast1 check_fast2 check_fast3 check_fast4
  let samples = interpolate({$noise_plot}.$node)
  if length(samples) ne $window_count
    echo "comparator_noise: no samples of $node"
    quit 1
  end
  let check_sum = check_sum + mean(samples^2)
end
let known = sqrt(1.380649e-23*$kelvin/check_fast_c)
let check_fast_ratio = -1
let check_fast_ratio = sqrt(check_sum/4)/known
echo "check_fast_ratio = $&check_fast_ratio"
if check_fast_ratio < 0.8 | check_fast_ratio > 1.2
  echo "comparator_noise: a reset switch on 200 fF give $&check_fast_ratio of kT/C"
  quit 1
end
setplot $noise_plot
.endc
