* step_noise: the 1 mV step sampled 2 us after a 300 mV step of opposite sign, both signs, with device noise injected in every block

.include $ROOT/spice/comparator.spice

.param period = 1u
.param first_edge = 0.5u
.param settle_edges = 3
.param input_cm = 0.28
.param source_r = 100k
.param trim_code = 32
.param trials = 100
.param big = 0.3
.param small = 1m
.csparam period = {period}
.csparam first_edge = {first_edge}
.csparam settle_edges = {settle_edges}
.csparam trial_count = {trials}
.csparam big = {big}
.csparam small = {small}
.csparam vdda = {vdd}
.csparam vccd = {vccd}

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* bias, powered up from the start
vpd pd_l 0 0
xls_pd pd_l pd_a pdb_a vccd vdda 0 level_shifter
xbias vdda 0 pd_a pdb_a vbp vbn vb bias

* 1 MHz clock from the logic domain; vclk_hold holds CLK high for the latch's metastable point
vclk clk_pulse 0 pulse(0 {vccd} {first_edge} 1n 1n {period/2 - 1n} {period})
vclk_hold clk_src clk_pulse dc 0
rclk clk_src clk_l 100
xls_clk clk_l clk_a clkb_a vccd vdda 0 level_shifter

* trim code, SEARCH low
vt0 t0_l 0 {vccd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vt1 t1_l 0 {vccd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt2 t2_l 0 {vccd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt3 t3_l 0 {vccd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vt4 t4_l 0 {vccd*(floor(trim_code/16) - 2*floor(trim_code/32))}
vt5 t5_l 0 {vccd*(floor(trim_code/32) - 2*floor(trim_code/64))}
vse search_l 0 0
xls_t0 t0_l t0 t0b vccd vdda 0 level_shifter
xls_t1 t1_l t1 t1b vccd vdda 0 level_shifter
xls_t2 t2_l t2 t2b vccd vdda 0 level_shifter
xls_t3 t3_l t3 t3b vccd vdda 0 level_shifter
xls_t4 t4_l t4 t4b vccd vdda 0 level_shifter
xls_t5 t5_l t5 t5b vccd vdda 0 level_shifter
xls_search search_l search searchb vccd vdda 0 level_shifter

* 100 kOhm sources about the common mode, each taking half of the level
vcm cm 0 {input_cm}
vlevel_p srcp cm dc 0 ac 0.5 pwl(0 0 1 0)
vlevel_n srcn cm dc 0 ac -0.5 pwl(0 0 1 0)
rsrcp srcp inp {source_r}
rsrcn srcn inn {source_r}

xcomp vdda 0 inp inn vbp vbn clk_a pd_a t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search searchb
+ dout_a decided comparator
xls_dout dout_a dout doutb vdda vccd 0 level_shifter
cdout dout 0 5f

.control
set num_threads=1
setplot const

* Each trial is five periods long. The 300 mV step starts 100 ns after the edge that
* judged the last trial, the 1 mV step of opposite sign starts at the third edge after
* that, and the decision judged is the one made two periods later, at the start of the
* next trial. Trials alternate in sign, each with 10 ns ramps.
let trial_period = 5*period
let first_trial = first_edge + settle_edges*period
let points_p = vector(8*trial_count + 2)
let points_n = vector(8*trial_count + 2)
let expected = vector(trial_count)
let trial = 0
while trial < trial_count
  let sign = 1 - 2*(trial - 2*floor(trial/2))
  let expected[trial] = sign lt 0
  let start = first_trial + trial*trial_period
  let corners = vector(4)
  let corners[0] = start + 100n
  let corners[1] = start + 110n
  let corners[2] = start + 3*period
  let corners[3] = start + 3*period + 10n
  let levels = vector(4)
  let levels[0] = (trial gt 0)*sign*small
  let levels[1] = sign*big
  let levels[2] = sign*big
  let levels[3] = -sign*small
  let corner = 0
  while corner < 4
    let at = 8*trial + 2*corner + 2
    let points_p[at] = corners[corner]
    let points_p[at + 1] = levels[corner]/2
    let points_n[at] = corners[corner]
    let points_n[at + 1] = -levels[corner]/2
    let corner = corner + 1
  end
  let trial = trial + 1
end

* the judged edges, for the latch's noise windows
let edge = first_trial + trial_period
set window_first = "$&edge"
set window_pitch = "$&trial_period"
set window_count = "$&trial_count"
.endc

.include $ROOT/benches/include/comparator_noise_devices.sp

.control
setplot const
alter @vlevel_p[pwl] = points_p
alter @vlevel_n[pwl] = points_n
save dout_a decided check_slow check_fast1 check_fast2 check_fast3 check_fast4
let stop = first_trial + trial_count*trial_period + 0.5*period
tran 10n $&stop
.endc

.include $ROOT/benches/include/comparator_noise_check.sp

.control
set step_plot = $curplot
let tran_end = time[length(time) - 1]
set step_end = "$&tran_end"
setplot new

* DOUT_A and DECIDED read 0.4 of a period after the judged edge of each trial, and after
* the edge 1.9 us into its 300 mV step, which must be right whatever the noise
let big_read = first_trial + vector(trial_count)*trial_period + 2.4*period
let last_read = first_trial + trial_count*trial_period + 0.4*period
if last_read > $step_end
  echo "step_noise: the transient ended before the last trial"
  quit 1
end
setscale big_read
let big_decided = interpolate({$step_plot}.decided) gt vdda/2
let big_one = interpolate({$step_plot}.dout_a) gt vdda/2
let big_wrong = -1
let big_wrong = mean((1 - big_decided) + big_decided*(big_one ne (1 - expected)))*trial_count
echo "big_wrong = $&big_wrong"
if big_wrong ne 0
  echo "step_noise: $&big_wrong decisions on the 300 mV steps are wrong or missing"
  quit 1
end

setplot new
let judged = first_trial + (vector(trial_count) + 1)*trial_period + 0.4*period
setscale judged
let decided = interpolate({$step_plot}.decided) gt vdda/2
let one = interpolate({$step_plot}.dout_a) gt vdda/2
let wrong = (1 - decided) + decided*(one ne expected)
let wrong_plus_1mv = -1
let wrong_minus_1mv = -1
let wrong_plus_1mv = mean(wrong*expected)*trial_count
let wrong_minus_1mv = mean(wrong*(1 - expected))*trial_count
let undecided = mean(1 - decided)*trial_count
echo "undecided = $&undecided"
echo "wrong_plus_1mv = $&wrong_plus_1mv"
echo "wrong_minus_1mv = $&wrong_minus_1mv"
if wrong_plus_1mv < 0 | wrong_minus_1mv < 0
  echo "step_noise: no decisions read"
  quit 1
end
let wrong_decisions = wrong_plus_1mv + wrong_minus_1mv
echo "trials = $&trial_count"
echo "wrong_decisions = $&wrong_decisions"
.endc

.end
