* latch_noise: the latch's own input-referred noise, an estimate from an S-curve with its device noise injected in transient

* Timing. The sampler makes LCLK from CLK through its delay line (about 5 ns at typical
* and 7 ns at slow_cold), and its switches close again about 6 ns after CLK falls at
* slow_cold. With 21 ns of CLK high the slowest corner still has 14 ns of LCLK high for
* its decisions near the trip point.
.param vcm = 0.43
.param period = 32n
.param first_edge = 15n
.param clk_high = 21n
.param levels = 15
.param repeats = 10
.param level_step = 0.8m
.param level_growth = 6
.param source_resistance = 10k
.param reset_draw = {first_edge + clk_high + 1n - period}

* When the comparator's gain and noise in track are given, the latch's part is referred
* to the comparator input and added to them.
.param track_gain = 0
.param track_mv_rms = 0

.csparam supply = {vdd}
.csparam clock_period = {period}
.csparam clock_first = {first_edge}
.csparam clock_high = {clk_high}
.csparam level_count = {levels}
.csparam level_repeats = {repeats}
.csparam level_spacing = {level_step}
.csparam level_widening = {level_growth}
.csparam comparator_gain = {track_gain}
.csparam comparator_mv_rms = {track_mv_rms}

vdda vdda 0 {vdd}
vpd pd 0 0
vclk clk 0 pulse(0 {vdd} {first_edge} 0.3n 0.3n {clk_high - 0.3n} {period})

* OUTP and OUTN about vcm, the level set early in each reset phase. The second
* preamplifier stage's output (500 kOhm on about 15 fF and the sampled nodes) takes longer
* than the 11 ns reset phase to settle a new level, so a 10 kOhm source stands in for it.
* While the switches are open the source does not load SP and SN. The input noise runs
* give vcm as the sampled nodes' common mode in track.
vlevel level 0 pwl(0 0 1 0)
bsp outp_src 0 v = vcm + v(level)/2
bsn outn_src 0 v = vcm - v(level)/2
rsp outp_src outp {source_resistance} noisy=0
rsn outn_src outn {source_resistance} noisy=0

xsam vdda 0 outp outn sp sn clk decided lclk_sampler sampler
* holds LCLK high for the latch's metastable operating point, 0 V in the transient
vlclk_hold lclk lclk_sampler dc 0
xl vdda 0 sp sn lclk pd dout_a decided latch
cdout dout_a 0 5f

* wire estimates, as in the comparator
cw_outp    outp    0 3f
cw_outn    outn    0 3f
cw_sp      sp      0 2f
cw_sn      sn      0 2f
cw_lclk    lclk    0 2f
cw_decided decided 0 2f

.control
set num_threads=1
.endc

.include $ROOT/benches/include/latch_noise_devices.sp

.control
* Levels at SP - SN, 0.93 mV apart next to zero and 2.5 mV apart at the ends (+-12.1 mV),
* so that one grid serves the 1 mV sigma of slow_cold and the 4 mV of fast_hot
let rank = vector(level_count) - (level_count - 1)/2
let grid = level_spacing*(rank + rank*abs(rank)/level_widening)
let width = vector(level_count)
let width[0] = grid[1] - grid[0]
let width[level_count - 1] = grid[level_count - 1] - grid[level_count - 2]
let level = 1
while level < level_count - 1
  let width[level] = (grid[level + 1] - grid[level - 1])/2
  let level = level + 1
end
let finest = vecmin(width)

* Level sequence, stepped by 4 through the levels so that neighbours never follow. The
* count of levels must share no factor with 4, which the check below enforces.
let count = level_count*level_repeats
let sequence = vector(count)
let visits = vector(level_count)*0
let points = vector(4*count + 2)
let points[0] = 0
let points[1] = 0
let previous = 0
let decision = 0
while decision < count
  let slot = 4*decision - level_count*floor(4*decision/level_count)
  let sequence[decision] = slot
  let visits[slot] = visits[slot] + 1
  let change = clock_first + (decision - 1)*clock_period + clock_high + 1.5n
  let now = grid[slot]
  let points[4*decision + 2] = change
  let points[4*decision + 3] = previous
  let points[4*decision + 4] = change + 0.1n
  let points[4*decision + 5] = now
  let previous = now
  let decision = decision + 1
end
if vecmin(visits) ne level_repeats | vecmax(visits) ne level_repeats
  echo "latch_noise: $&level_count levels are not all visited by steps of 4"
  quit 1
end
alter @vlevel[pwl] = points

save dout_a decided sp sn lclk xl.dn xl.dp
let stop = clock_first + count*clock_period
tran 0.1n $&stop

* Integration time: from LCLK rising through VDDA/2 until the mean of DN and DP rises
* through VDDA/4, about the threshold of the cross-coupled NMOS pair, which then
* regenerates. It is averaged over every decision.
let half = supply/2
let quarter = supply/4
let d_mean = (v(xl.dn) + v(xl.dp))/2
let integration = vector(count)
let decision = 0
while decision < count
  let edge = clock_first + decision*clock_period
  let t_lclk = -1
  let t_mean = -1
  meas tran t_lclk when v(lclk)=$&half rise=1 td=$&edge > /dev/null
  meas tran t_mean when d_mean=$&quarter rise=1 td=$&edge > /dev/null
  if t_lclk < edge | t_mean < t_lclk | t_mean > edge + clock_high
    echo "latch_noise: no integration window at decision $&decision"
    quit 1
  end
  let integration[decision] = t_mean - t_lclk
  let decision = decision + 1
end
let integration_ns = mean(integration)*1e9
set integration_text = "$&integration_ns"

* SP - SN tracked 0.5 ns before each rising CLK edge; DOUT_A and DECIDED 0.5 ns before
* each falling one
linearize v(dout_a) v(decided) v(sp) v(sn)
let tracked = vector(level_count)*0
let tracked_common = 0
let tracked_worst = 0
let ones = vector(level_count)*0
let undecided = 0
let decision = 0
while decision < count
  let edge = clock_first + decision*clock_period
  let index_track = floor((edge - 0.5n)/0.1n + 0.5)
  let index_read = floor((edge + clock_high - 0.5n)/0.1n + 0.5)
  if index_read ge length(time)
    echo "latch_noise: the transient ended before decision $&decision"
    quit 1
  end
  let slot = sequence[decision]
  let level_now = v(sp)[index_track] - v(sn)[index_track]
  let tracked[slot] = tracked[slot] + level_now/level_repeats
  let tracked_common = tracked_common + (v(sp)[index_track] + v(sn)[index_track])/(2*count)
  let error = abs(level_now - grid[slot])
  if error > tracked_worst
    let tracked_worst = error
  end
  if v(decided)[index_read] lt supply/2
    let undecided = undecided + 1
    let ones[slot] = ones[slot] + 0.5
  else
    if v(dout_a)[index_read] gt supply/2
      let ones[slot] = ones[slot] + 1
    end
  end
  let decision = decision + 1
end

* The S-curve's axis is SP - SN in track, which the comparator's gain refers to. Every
* decision's level must have settled there within 2% of the finest spacing.
if tracked_worst > 0.02*finest
  let tracked_worst_mv = tracked_worst*1e3
  echo "latch_noise: a level was tracked $&tracked_worst_mv mV off at SP - SN"
  quit 1
end

* A decision still open when CLK falls had almost no net input, so it counts as half a
* one. More than a tenth of them means the latch did not decide at all.
echo "undecided = $&undecided"
if undecided > 0.1*count
  echo "latch_noise: $&undecided of $&count decisions not made when CLK fell"
  quit 1
end

* S-curve width: the area under p(1 - p) is sigma/sqrt(pi) for a Gaussian, summed with
* each level's share of the axis
let p = ones/level_repeats
let inside = 0
let area = 0
let sum_pw = 0
let level = 0
while level < level_count
  if p[level] gt 0 & p[level] lt 1
    let inside = inside + 1
  end
  let area = area + p[level]*(1 - p[level])*width[level]
  let sum_pw = sum_pw + p[level]*width[level]
  let level = level + 1
end
let area = area*level_repeats/(level_repeats - 1)
echo "ones per level: $&ones"

* The two outer levels on each side must be well into the tails, pooled so that one
* stray decision at a single level does not stop the bench, or the area is cut short.
let low_tail = (p[0] + p[1])/2
let high_tail = (p[level_count - 2] + p[level_count - 1])/2
if low_tail > 0.1 | high_tail < 0.9
  echo "latch_noise: the levels do not bracket the trip point, outer pairs at $&low_tail and $&high_tail"
  quit 1
end
if inside < 2
  echo "latch_noise: the S-curve has no width, $&inside levels between 0 and 1"
  quit 1
end
let trip_mv = (tracked[level_count - 1] + width[level_count - 1]/2 - sum_pw)*1e3
let sampled_mv_rms = sqrt(pi)*area*1e3
echo "tracked_common_mode_v = $&tracked_common"
echo "trip_mv = $&trip_mv"
echo "integration_ns = $integration_text"
echo "sampled_mv_rms = $&sampled_mv_rms"

* both parts at the comparator input
if comparator_gain > 0
  let latch_mv_rms = sampled_mv_rms/comparator_gain
  let input_mv_rms = sqrt(comparator_mv_rms^2 + latch_mv_rms^2)
  echo "latch_mv_rms = $&latch_mv_rms"
  echo "input_mv_rms = $&input_mv_rms"
end
.endc

.end
