* comparator_noise: the whole comparator's input-referred noise, from an S-curve with device noise injected in every block

.include $ROOT/spice/comparator.spice

.param period = 1u
.param first_edge = 0.5u
.param settle_edges = 3
.param input_cm = 0.28
.param source_r = 100k
.param trim_code = 32
.param ladder_span = 0.6m
.param ladder_step = 40u
.param levels = 11
.param repeats = 20
.param level_step = 70u
.param stride = 4
.csparam period = {period}
.csparam first_edge = {first_edge}
.csparam settle_edges = {settle_edges}
.csparam ladder_span = {ladder_span}
.csparam ladder_step = {ladder_step}
.csparam level_count = {levels}
.csparam level_repeats = {repeats}
.csparam level_spacing = {level_step}
.csparam stride = {stride}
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

* Noiseless ladder for the trip point, one level a decision from -ladder_span up. Each
* level is set 30 ns after the edge that decided the last one, so the input has most of
* a period to settle.
let ladder_count = floor(2*ladder_span/ladder_step + 0.5) + 1
let ladder = -ladder_span + vector(ladder_count)*ladder_step
let points_p = vector(4*ladder_count - 2)
let points_n = vector(4*ladder_count - 2)
let points_p[1] = ladder[0]/2
let points_n[1] = -ladder[0]/2
let decision = 1
while decision < ladder_count
  let change = first_edge + (settle_edges + decision - 1)*period + 30.013n
  let points_p[4*decision - 2] = change
  let points_p[4*decision - 1] = ladder[decision - 1]/2
  let points_p[4*decision] = change + 0.1n
  let points_p[4*decision + 1] = ladder[decision]/2
  let points_n[4*decision - 2] = change
  let points_n[4*decision - 1] = -ladder[decision - 1]/2
  let points_n[4*decision] = change + 0.1n
  let points_n[4*decision + 1] = -ladder[decision]/2
  let decision = decision + 1
end
alter @vlevel_p[pwl] = points_p
alter @vlevel_n[pwl] = points_n
save dout_a decided
let stop = first_edge + (settle_edges + ladder_count - 0.5)*period
tran 10n $&stop

* DOUT_A and DECIDED read 0.4 of a period after each edge
set ladder_plot = $curplot
let tran_end = time[length(time) - 1]
set ladder_end = "$&tran_end"
setplot new
let read_at = first_edge + (settle_edges + vector(ladder_count) + 0.4)*period
if read_at[ladder_count - 1] > $ladder_end
  echo "comparator_noise: the ladder ended before its last decision"
  quit 1
end
setscale read_at
let decided = interpolate({$ladder_plot}.decided)
let bits = interpolate({$ladder_plot}.dout_a) gt vdda/2
if vecmin(decided) lt vdda/2
  echo "comparator_noise: a ladder decision was not made"
  quit 1
end
echo "ladder bits: $&bits"
let first_one = -1
let decision = ladder_count - 1
while decision ge 0
  if bits[decision] = 1
    let first_one = decision
  end
  let decision = decision - 1
end
if first_one le 0
  echo "comparator_noise: the trip point is not inside the ladder"
  quit 1
end
if mean(bits)*ladder_count ne ladder_count - first_one
  echo "comparator_noise: the ladder's decisions are not monotonic"
  quit 1
end
let trip_clean = (ladder[first_one - 1] + ladder[first_one])/2
let trip_clean_mv = trip_clean*1e3
echo "trip_clean_mv = $&trip_clean_mv"
set centre = "$&trip_clean"

* the S-curve's judged edges, for the latch's noise windows
let count = level_count*level_repeats
let edge = first_edge + settle_edges*period
set window_first = "$&edge"
set window_pitch = "$&period"
set window_count = "$&count"
.endc

.include $ROOT/benches/include/comparator_noise_devices.sp

.control
setplot const

* S-curve: level_count levels about the ladder's trip point, visited by stride so that
* neighbours never follow each other
let count = level_count*level_repeats
let middle = (level_count - 1)/2
let sequence = vector(count)
let points_p = vector(4*count - 2)
let points_n = vector(4*count - 2)
let previous = 0
let decision = 0
while decision < count
  let slot = stride*decision - level_count*floor(stride*decision/level_count)
  let sequence[decision] = slot
  let now = $centre + (slot - middle)*level_spacing
  if decision = 0
    let points_p[1] = now/2
    let points_n[1] = -now/2
  else
    let change = first_edge + (settle_edges + decision - 1)*period + 30.013n
    let points_p[4*decision - 2] = change
    let points_p[4*decision - 1] = previous/2
    let points_p[4*decision] = change + 0.1n
    let points_p[4*decision + 1] = now/2
    let points_n[4*decision - 2] = change
    let points_n[4*decision - 1] = -previous/2
    let points_n[4*decision] = change + 0.1n
    let points_n[4*decision + 1] = -now/2
  end
  let previous = now
  let decision = decision + 1
end
alter @vlevel_p[pwl] = points_p
alter @vlevel_n[pwl] = points_n
save dout_a decided xcomp.sp xcomp.sn check_slow check_fast1 check_fast2 check_fast3 check_fast4
let stop = first_edge + (settle_edges + count - 0.5)*period
tran 10n $&stop
.endc

.include $ROOT/benches/include/comparator_noise_check.sp

.control
set scurve_plot = $curplot
let tran_end = time[length(time) - 1]
set scurve_end = "$&tran_end"
let held_diff = v(xcomp.sp) - v(xcomp.sn)

* The difference held on SP and SN as the latch's window opens, about each level's own
* mean, is the noise of everything ahead of the latch. Referred to the input by the
* track gain, the rest of the S-curve's width is the latch's own part.
setplot new
let held_at = first_edge + (settle_edges + vector(count))*period + $window_offset
setscale held_at
let held = interpolate({$scurve_plot}.held_diff)
if length(held) ne count
  echo "comparator_noise: no held difference on SP and SN"
  quit 1
end
let level_sum = vector(level_count)*0
let level_squares = vector(level_count)*0
let decision = 0
while decision < count
  let slot = sequence[decision]
  let level_sum[slot] = level_sum[slot] + held[decision]
  let level_squares[slot] = level_squares[slot] + held[decision]^2
  let decision = decision + 1
end
let spread = mean(level_squares - level_sum^2/level_repeats)*level_count/(count - level_count)
let held_mv_rms = -1
let held_mv_rms = sqrt(spread)*1e3
let held_input_mv_rms = held_mv_rms/$nm_gain
if held_input_mv_rms < 1e-3
  echo "comparator_noise: the held difference has no spread"
  quit 1
end
echo "held_mv_rms = $&held_mv_rms"
echo "held_input_mv_rms = $&held_input_mv_rms"

setplot new
let read_at = first_edge + (settle_edges + vector(count) + 0.4)*period
if read_at[count - 1] > $scurve_end
  echo "comparator_noise: the S-curve ended before its last decision"
  quit 1
end
setscale read_at
let decided = interpolate({$scurve_plot}.decided) gt vdda/2
let one = interpolate({$scurve_plot}.dout_a) gt vdda/2
let ones = vector(level_count)*0
let undecided = count - mean(decided)*count
let decision = 0
while decision < count
  let slot = sequence[decision]
  let ones[slot] = ones[slot] + decided[decision]*one[decision] + (1 - decided[decision])/2
  let decision = decision + 1
end

* A decision still open 400 ns after the edge counts as half a one. More than a tenth
* of them means the comparator did not decide at all.
echo "undecided = $&undecided"
if undecided > 0.1*count
  echo "comparator_noise: $&undecided of $&count decisions not made"
  quit 1
end

* S-curve width: the area under p(1 - p) is sigma/sqrt(pi) for a Gaussian
let p = ones/level_repeats
let inside = 0
let area = 0
let level = 0
while level < level_count
  if p[level] gt 0 & p[level] lt 1
    let inside = inside + 1
  end
  let area = area + p[level]*(1 - p[level])
  let level = level + 1
end
let area = area*level_repeats/(level_repeats - 1)*level_spacing
echo "ones per level: $&ones"

* at most 5% ones at the lowest level and 5% zeros at the highest, counted in decisions
let allowed = floor(0.05*level_repeats + 1e-6) + 0.25
let p_low = p[0]
let p_high = p[level_count - 1]
if ones[0] > allowed | level_repeats - ones[level_count - 1] > allowed
  echo "comparator_noise: the levels do not bracket the trip point, p from $&p_low to $&p_high"
  quit 1
end
if inside < 3
  echo "comparator_noise: the S-curve has no width, $&inside levels between 0 and 1"
  quit 1
end
let trip = $centre + ((level_count - 1 - middle) + 0.5 - mean(p)*level_count)*level_spacing
let trip_mv = trip*1e3
let input_mv_rms = sqrt(pi)*area*1e3
echo "trip_mv = $&trip_mv"
echo "input_mv_rms = $&input_mv_rms"
.endc

.end
