# Crossings and records outside CI

CI holds every row at three corners: typical (tt, both supplies 1.8 V, 27 C), slow_cold
(ss, VDDA 1.7 V, VCCD 1.9 V, 0 C, high R and C) and fast_hot (ff, VDDA 1.9 V, VCCD 1.7 V,
70 C, low R and C). The specification's ranges allow four more crossings, and each block's
shortest bench was run once at each of them. They are corners of
`crossings/crossings.toml`, which includes the macro's own configuration, so the drawn
blocks are simulated extracted there as in CI.

| Crossing | Process | VDDA | VCCD | Temperature | R and C |
|---|---|---|---|---|---|
| fast_hot_low_vdda | ff | 1.7 V | 1.9 V | 70 C | low |
| slow_cold_high_vdda | ss | 1.9 V | 1.7 V | 0 C | high |
| fast_passives_high | ff | 1.9 V | 1.7 V | 70 C | high |
| slow_passives_low | ss | 1.7 V | 1.9 V | 0 C | low |

Each run below is `signoff sim crossings/crossings.toml BENCH --corner CROSSING
--samples 0` with the four comparator blocks extracted. The powerdown and latch_decide rows
were run again after the latch's low-Vt dummies moved from VDDA to TL. The other rows were
run before that change, which touches only the latch's X1, X2 and TL nodes.

| Crossing | Bench | Figure | Limit | Result |
|---|---|---|---|---|
| fast_hot_low_vdda | kickback | kickback.peak_mv | at most 1.0 mV | 0.476 mV, no wrong decision |
| slow_cold_high_vdda | kickback | kickback.peak_mv | at most 1.0 mV | 0.062 mV, no wrong decision |
| fast_passives_high | kickback | kickback.peak_mv | at most 1.0 mV | 0.374 mV, no wrong decision |
| slow_passives_low | kickback | kickback.peak_mv | at most 1.0 mV | 0.080 mV, no wrong decision |
| fast_hot_low_vdda | powerdown | powerdown.ivdda_na | at most 100 nA | 0.40 nA at VCCD 1.7 and 1.9 V (logic 3.1 and 4.2 nA) |
| slow_cold_high_vdda | powerdown | powerdown.ivdda_na | at most 100 nA | 0.24 nA at VCCD 1.7 and 1.9 V (logic 0.9 and 1.3 nA) |
| fast_passives_high | powerdown | powerdown.ivdda_na | at most 100 nA | 0.46 nA at VCCD 1.7 and 1.9 V (logic 3.1 and 4.2 nA) |
| slow_passives_low | powerdown | powerdown.ivdda_na | at most 100 nA | 0.19 nA at VCCD 1.7 and 1.9 V (logic 0.9 and 1.3 nA) |
| fast_hot_low_vdda | startup | startup.settle_us | at most 10 us | 1.14 us (detector common mode settled at the search, 0 mV still to come) |
| slow_cold_high_vdda | startup | startup.settle_us | at most 10 us | 1.50 us (0.004 mV to come) |
| fast_passives_high | startup | startup.settle_us | at most 10 us | 1.60 us (0.010 mV to come) |
| slow_passives_low | startup | startup.settle_us | at most 10 us | 0.79 us (0 mV to come) |
| fast_hot_low_vdda | noise | noise.input_mv_rms | at most 0.15 mV (stretch) | 0.166 mV (comparator 0.135, detector 0.097) |
| slow_cold_high_vdda | noise | noise.input_mv_rms | at most 0.15 mV (stretch) | 0.140 mV |
| fast_passives_high | noise | noise.input_mv_rms | at most 0.15 mV (stretch) | 0.155 mV |
| slow_passives_low | noise | noise.input_mv_rms | at most 0.15 mV (stretch) | 0.150 mV |
| fast_hot_low_vdda | preamp_gain | preamp.gain | at least 6 | 6.74 (output common mode 394 mV) |
| slow_cold_high_vdda | preamp_gain | preamp.gain | at least 6 | 9.59 (476 mV) |
| fast_passives_high | preamp_gain | preamp.gain | at least 6 | 8.94 (528 mV) |
| slow_passives_low | preamp_gain | preamp.gain | at least 6 | 7.19 (354 mV) |
| fast_hot_low_vdda | dac_weights | trim_dac.worst_error_lsb | at most 0.1 LSB | 0.0013 LSB (LSB 7.64 nA) |
| slow_cold_high_vdda | dac_weights | trim_dac.worst_error_lsb | at most 0.1 LSB | 0.0012 LSB (7.43 nA) |
| fast_passives_high | dac_weights | trim_dac.worst_error_lsb | at most 0.1 LSB | 0.0010 LSB (7.64 nA) |
| slow_passives_low | dac_weights | trim_dac.worst_error_lsb | at most 0.1 LSB | 0.0015 LSB (7.43 nA) |
| fast_hot_low_vdda | sampler_hold | sampler.hold_error_mv | within +-0.8 mV | -0.53 mV |
| slow_cold_high_vdda | sampler_hold | sampler.hold_error_mv | within +-0.8 mV | -0.36 mV |
| fast_passives_high | sampler_hold | sampler.hold_error_mv | within +-0.8 mV | -0.59 mV |
| slow_passives_low | sampler_hold | sampler.hold_error_mv | within +-0.8 mV | -0.38 mV |
| fast_hot_low_vdda | latch_decide | latch.decide_ns | at most 20 ns | 6.13 ns |
| slow_cold_high_vdda | latch_decide | latch.decide_ns | at most 20 ns | 6.03 ns |
| fast_passives_high | latch_decide | latch.decide_ns | at most 20 ns | 4.49 ns |
| slow_passives_low | latch_decide | latch.decide_ns | at most 20 ns | 10.78 ns |
| fast_hot_low_vdda | offset | offset.offset_cal_mv, no mismatch | within +-1.0 mV | -0.21 mV (raw +0.10 mV, code 31) |
| slow_cold_high_vdda | offset | offset.offset_cal_mv, no mismatch | within +-1.0 mV | -0.19 mV (raw +0.07 mV, code 31) |
| fast_passives_high | offset | offset.offset_cal_mv, no mismatch | within +-1.0 mV | -0.19 mV (raw +0.11 mV, code 31) |
| slow_passives_low | offset | offset.offset_cal_mv, no mismatch | within +-1.0 mV | -0.20 mV (raw +0.05 mV, code 31) |

## Offset against the trim range

The offset bench takes the detector and replica as its source. CI runs its 30 samples at
typical. Outside CI, `signoff sim signoff/slicer.toml offset --corner fast_hot,slow_cold
-j 3` ran the same 30 samples at the other two corners on this tree (commit caa8a46, drawn
blocks extracted). The trim step at each corner is the slope of the trim code against the
raw offset over the samples (a least-squares fit), and the range is 31.5 steps either
side of the null. Sigma is taken over the 30 samples with n - 1.

| Corner | Samples | Raw offset, mean and sigma | Raw, worst of mean +- 3 sigma | Step | Trim range | Calibrated, worst of mean +- 3 sigma | Codes |
|---|---|---|---|---|---|---|---|
| typical | 30 (the CI run) | +0.48 mV, 3.02 mV | +9.5 mV | 0.456 mV | +-14.4 mV | +0.39 mV | 18 to 45 |
| slow_cold | 30 | +0.47 mV, 3.11 mV | +9.8 mV | 0.410 mV | +-12.9 mV | +0.37 mV (mean +0.025, sigma 0.114) | 16 to 48 |
| fast_hot | 30 | +0.40 mV, 2.86 mV | +9.0 mV | 0.514 mV | +-16.2 mV | +0.43 mV (mean +0.006, sigma 0.143) | 19 to 43 |

No sample saturated the search at code 0 or 63, and every calibrated offset lies within
+-0.24 mV (the largest single values are +0.24 mV at fast_hot and +-0.18 mV at
slow_cold). The tightest corner is slow_cold, where the raw worst of 9.8 mV uses 76% of
the 12.9 mV range. The step follows absolute temperature, 0.410, 0.456 and 0.514 mV at
273, 300 and 343 K (1.50 to 1.52 uV/K).

At the four crossings the offset bench ran once each with mismatch off
(`signoff sim crossings/crossings.toml offset --corner CROSSING --samples 0`, table above).
Every one found code 31 and a calibrated offset between -0.19 and -0.21 mV, inside half a
step.

All 30 samples were then run at the four crossings on commit 1d59007, with the DAC's
units as single L=12 devices (`signoff sim crossings/crossings.toml offset --corner
fast_hot_low_vdda,fast_passives_high --samples 30 -j 2`, and the same for
slow_cold_high_vdda,slow_passives_low with -j 3). The typical row is the CI run of the
same commit.

| Corner | Samples | Raw offset, mean and sigma | Raw, worst of mean +- 3 sigma | Step | Trim range | Calibrated, mean +- 3 sigma | Codes |
|---|---|---|---|---|---|---|---|
| typical | 30 (the CI run) | +0.29 mV, 3.09 mV | 9.5 mV | 0.470 mV | +-14.8 mV | -0.38 to +0.46 mV | 22 to 50 |
| fast_hot_low_vdda | 30 | +0.35 mV, 3.11 mV | 9.7 mV | 0.523 mV | +-16.5 mV | -0.52 to +0.44 mV | 22 to 48 |
| fast_passives_high | 30 | +0.33 mV, 3.05 mV | 9.5 mV | 0.501 mV | +-15.8 mV | -0.47 to +0.43 mV | 22 to 49 |
| slow_cold_high_vdda | 30 | +0.17 mV, 3.19 mV | 9.7 mV | 0.429 mV | +-13.5 mV | -0.38 to +0.33 mV | 20 to 52 |
| slow_passives_low | 30 | +0.04 mV, 3.14 mV | 9.5 mV | 0.439 mV | +-13.8 mV | -0.48 to +0.44 mV | 21 to 51 |

No sample saturated the search, and the largest single calibrated offset is 0.53 mV
(at a cold crossing). The tightest case is slow_cold_high_vdda, where the raw worst of
9.7 mV uses 72% of the 13.5 mV range.

## Drift after calibration

`benches/drift.sp` finds the code at 0 C against +7.6 mV of input offset, then finds the
trip point with that code at 0 C and at 10 C (`signoff sim crossings/crossings.toml drift
--corner slow_cold`).

| Corner | Code found at 0 C | Trip point at 0 C | Trip point at 10 C |
|---|---|---|---|
| slow_cold | 50 | +0.034 mV | +0.308 mV |

The 0.27 mV of drift over 10 C matches 7.6 mV x 10/273, because the step follows
absolute temperature and the offset does not. With the calibration's own half step this
still fits the 1 mV limit, which is why PD must be pulsed before the temperature moves
10 C.

## Calibration residual across one step

With mismatch off, a known input offset from 0 to 0.6 mV in 0.1 mV steps was applied
through the offset bench's `input_offset` parameter at typical (`signoff sim
signoff/slicer.toml offset --corner typical --samples 0 --at
input_offset=0,0.1m,0.2m,0.3m,0.4m,0.5m,0.6m -j 2`), on this tree with the thick-oxide
detector and the drawn blocks extracted.

| Input offset | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 mV |
|---|---|---|---|---|---|---|---|
| Raw trip point | +0.09 | -0.01 | -0.11 | -0.21 | -0.31 | -0.42 | -0.51 mV |
| Trim code | 31 | 32 | 32 | 32 | 32 | 32 | 33 |
| Residual | -0.19 | +0.20 | +0.10 | +0.00 | -0.09 | -0.19 | +0.14 mV |

The raw trip point moves by the applied offset to within 0.01 mV, and the residual stays
within +-0.20 mV. The code changes from 31 to 32 between 0 and 0.1 mV and from 32 to 33
between 0.5 and 0.6 mV, so the two steps there are about 0.49 and 0.43 mV. The residual
is therefore within half a step of each code, as a successive approximation should
leave it. The same sweep on the tree before the thick-oxide detector and the drawn
blocks gave codes 31 to 33 and residuals within +-0.25 mV.

## Strong carriers

The recovery bench (`benches/recovery.sp`) runs the receive bench's wake-up, idle
decisions and 3 us pulse at -40 dBm, then a 3 us pulse at -20 dBm, and counts every
decision from 2 us after that carrier ends that is not 0 (`recovery_errors`, judged over
11 decisions). It also prints the time from the carrier's end to the first decision of
the all-zero run (`recovery_settle_us`). Both carriers are solved with the whole macro at
every time step, which takes about 45 CPU minutes a corner with the step control of the
receive bench (trtol 3 inside each carrier, 7 outside), so the bench runs here rather than
in CI.

| Corner | Errors at -40 dBm | Recovery errors | Settled after | RF_IN peak at -20 dBm |
|---|---|---|---|---|
| typical | 0 | 0 | 2 us | 617 mV |
| slow_cold | 0 | 0 | 2 us | 617 mV |
| fast_hot | 0 | 0 | 1 us | 617 mV |

The run is `signoff sim crossings/crossings.toml recovery --corner
typical,slow_cold,fast_hot -j 3` on commit 1d59007 (the DAC's units as single L=12
devices, the latch's dummies on TL), 131 CPU minutes for the three corners. Earlier runs
on the latch before its dummy change, with trtol 1 throughout, gave the same errors and
settling times.

From the absolute maximum, `scripts/outside_ci.sh recovery typical,slow_cold,fast_hot
prf_strong_dbm=-10` ran the same bench with the strong pulse at -10 dBm, on the same
commit (159 CPU minutes for the three corners). The -40 dBm part decided right at every
corner. After the strong carrier DOUT read 1 at the first edges, 2 us after the carrier
at typical and 2 and 3 us after it at slow_cold, and 0 at every later edge, so the macro
was back to correct decisions 2 to 4 us after the carrier, inside one bit period of
10 us.

| Corner | RF_IN peak at -10 dBm | Decisions of 1 from 2 us on | Correct from |
|---|---|---|---|
| typical | 1.94 V | 1 | 3 us |
| slow_cold | 1.95 V | 2 | 4 us |
| fast_hot | 1.93 V | 0 | 2 us |

Runs of the detector and bias alone, with 1 pF standing in for each preamplifier input,
came back within 0.5 mV of idle 0.73, 1.09 and 0.44 us after the -20 dBm pulse at
typical, slow_cold and fast_hot.

The overstress deck (`benches/overstress.sp`, run with `scripts/outside_ci.sh overstress
CORNER --at vdd=1.9`) drives -10 dBm through the match into the detector, loaded by the
real preamplifier and trim DAC, active and in power-down. The ratings are the kit's
operating voltages from the SkyWater SKY130 PDK documentation, Device Details, for the
5.0 V/10.5 V NMOS (VGS up to 5.5 V, VDS up to 11 V), the 1.8 V NMOS and PMOS (1.95 V),
the MiM capacitor and the P+ poly resistors (5.0 V). Each device voltage is divided by
its rating, and the deck stops with an error when any share exceeds 1, when a probed
node is missing, when the transient ends early or when RF_IN never rises above the
source's EMF. Its stand-in cases (`tests/cases/measure_overstress_*.spice`, run by
`tests/measure.sh`) check these: known voltages within the ratings, a sink rather than
the follower as the worst device, a rating exceeded active or only in power-down, no
carrier, no follower gate node and no level shifter.

The runs below are on commit e62c013, with the preamplifier and trim DAC extracted and
the VB generator at 1 uA.

| Corner, VDDA | Mode | RF_IN peak | Follower VGD, lowest | INP, highest | Worst device, share of its rating |
|---|---|---|---|---|---|
| typical, 1.9 V | active | 1.96 V | -2.61 V | 1.60 V | 0.82 (1.8 V sink, VDS 1.60 V) |
| typical, 1.9 V | power-down | 1.97 V | -3.73 V | 0.80 V | 0.68 (follower VGD) |
| fast_hot, 1.9 V | active | 1.96 V | -2.61 V | 1.59 V | 0.82 (1.8 V sink, VDS 1.59 V) |
| fast_hot, 1.9 V | power-down | 1.98 V | -3.74 V | 0.87 V | 0.68 (follower VGD) |
| slow_cold, 1.9 V | active | 1.97 V | -2.60 V | 1.61 V | 0.82 (1.8 V sink, VDS 1.61 V) |
| slow_cold, 1.9 V | power-down | 1.96 V | -3.73 V | 0.75 V | 0.68 (follower VGD) |

The three corners agree within 0.12 V (INP in power-down) and their worst shares within
0.003. The slow_cold rows are `scripts/outside_ci.sh overstress slow_cold --at vdd=1.9`
on commit fd3165c, with the DAC's units as single L=12 devices. The earlier runs at typical, before the VB
generator moved to 1 uA, gave worst shares of 0.83 and 0.68, and none of the typical
voltages above has moved by more than 0.02 V since.

## The latch's own noise

ngspice's devices are silent in transient, and .noise cannot follow a latch while it
regenerates, so the noise row's figure (from .noise with the comparator in track) leaves
out the latch's own noise. `benches/latch_noise.sp` estimates it from an S-curve. The
extracted sampler holds SP and SN for the extracted latch as in the macro, with the
comparator's wire estimates, and makes LCLK from a 32 ns clock that is high for 21 ns.
OUTP and OUTN come from noiseless 10 kOhm sources, because the preamplifier's own output
(250 kOhm on about 250 fF) would need about 60 ns to settle each new level. While the
switches are open the source does not load SP and SN. Two kinds of device noise are
injected:

- Channel noise of the input pair, both cross-coupled pairs and the tail. Their gates
  are inside the latch, so each device has two copies driven at its own terminal
  voltages, the second with gate and drain moved by 1 mV. The difference of their
  currents gives gm + gds at every instant, and a Gaussian current of density
  gamma 4kT (gm + gds), held for 100 ps steps, is injected from drain to source. It
  vanishes when the device is off. Gamma is the kit's channel noise at 1 GHz over
  4kT (gm + gds), from .noise on a copy of each device at the latch's metastable point.
- Reset noise. The kT/C that each reset switch leaves on X1, X2, DN and DP is taken from
  .noise in the reset phase. It is drawn once a period, and a copy of the switch pulls
  the node to the draw while the switch conducts.

The bench clocks 15 levels of SP - SN, 0.93 mV apart next to zero and 2.5 mV apart at the
ends (+-12.1 mV), so that one grid serves the narrow S-curve of slow_cold and the wide one
of fast_hot. Each level gets 10 decisions (150 in all), and the sequence steps through the
levels by four so that neighbours never follow each other. With p the fraction of ones at
a level and w its share of the axis (half the distance between its neighbours), a
Gaussian S-curve has sigma = sqrt(pi) sum(w p(1 - p)) n/(n - 1). The bench prints this as
`sampled_mv_rms`, and the trip point as `trip_mv`.

Each decision's level is read at SP - SN 0.5 ns before the switches open. It must lie
within 2% of the finest spacing of its nominal value, because the comparator's gain
refers to SP - SN in track. The bench also fails when the two outer levels on either side
average more than 10% ones (or fewer than 90%), when fewer than two levels lie between 0
and 1, or when more than a tenth of the decisions are still open as CLK falls (those
count as half a one). Flicker noise is left out, because the injected noise is white.

The integration time (`integration_ns`) runs from LCLK rising through VDDA/2 until the
mean of DN and DP rises through VDDA/4, about the threshold of the cross-coupled NMOS
pair, which then regenerates. The bench averages it over every decision.

### The whole input-referred noise

At typical the latch alone gives about three times the 0.151 mV that .noise gives for
the comparator and detector, and the two add to about 0.46 mV rms. The latch integrates for
only about 300 ps before its cross-coupled pairs take over, and its X and D nodes hold a
few femtofarads, so both its channel noise and the kT/C left by its reset switches refer
back to several millivolts at its input. A gain of 8 ahead of it does not make that
small.

## The whole comparator's noise in transient

With the second stage ahead of the sampler, the latch's own noise reaches the input
divided by about 64, and the sum of the .noise figure and the latch record's part
predicts about 0.11 mV rms at typical. Two benches check that sum in transient on the
whole comparator. Each runs the `comparator` subcircuit with its bias, the level
shifters as in the kickback bench, trim code 32 and SEARCH low, on two 100 kOhm sources
at the 1 MHz clock, with device noise injected in every block by
`benches/include/comparator_noise_devices.sp`. `benches/comparator_noise.sp` draws an
S-curve and `benches/step_noise.sp` runs the specification's step case.

| Block | Devices | Size | Injection |
|---|---|---|---|
| sources | the two 100 kOhm resistors | 4kT/R | a current across each, held for 20 ns steps |
| preamp, gain_stage | input pair (four fingers a side), tail units (16 and 8), load strings | gamma 4kT (gm + gds) of one finger or unit at its own voltages, times their number; 4kT G of a replica string | a current from drain to source, or across the string, held for 20 ns steps |
| trim_dac | the active units (32 on OUTP and 31 on OUTN at code 32) | gamma 4kT (gm + gds) of one unit, times their number | a current from each output, held for 20 ns steps |
| sampler | sampling switches, equaliser | the noise on SP and SN that the second stage's outputs do not carry, from .noise in track; twice that power across SP and SN for the equaliser | drawn once a period while the switch conducts |
| latch | input pair, both cross-coupled pairs, tail | gamma 4kT (gm + gds) at every instant, as in the latch's own bench | PWL points 50 ps apart in a 6 ns window from 0.3 ns before LCLK rises, at each judged edge |
| latch | reset switches on X1, X2, DN and DP | kT/C from .noise in reset | drawn once a period while the switch conducts |

Gamma is the kit's white channel noise over 4kT (gm + gds) on a replica of each device at
its own voltages, the latch's at its metastable point. The 20 ns steps keep about 90% of
the second stage's own noise in rms at the sampling instant and 98% of the rest. The
latch's windows cover its integration and regeneration, which end about 5 ns after LCLK
rises at typical. A switch's draw pulls its node to the draw through copies of the
switch, so the node holds it when the switch opens. Flicker noise is not injected, so the
transient compares with the part of the .noise spectrum above 10 kHz
(`track_above_10k_mv_rms`), which at typical is 2% below the whole. Every run also checks
two known cases, 1 MOhm on 100 fF with the 20 ns steps and four reset switches on 200 fF
with the latch's windowed drivers, which must give kT/C within 15% and 20%.

The S-curve bench first finds the trip point without noise, on a ladder of 31 levels
40 uV apart, and then clocks 11 levels 70 uV apart about it, 20 decisions each, stepping
through them by four. The width comes from the area under p(1 - p), as in the latch's own
bench, and with 220 decisions it carries about 13% of statistical spread. The bench also
reads SP - SN as each latch window opens. Its spread about each level's mean, over the
track gain, is the noise of everything ahead of the latch (`held_input_mv_rms`, with
about 5% of spread).

Each run is `signoff sim crossings/crossings.toml comparator_noise --corner CORNER`, on
commit 0183981 at typical and 4a0d262 at fast_hot. The benches behave the same on both,
because the later commit only adds `slow_scale`, which stays 1. The .noise sum takes `signoff sim signoff/slicer.toml
noise --corner CORNER` (commit 3aab3c1 at typical, 4a0d262 at fast_hot, the same circuits)
and the latch record above (3.56 and 5.12 mV at SP - SN) over the track gain.

| Corner | S-curve | Ahead of the latch | .noise on the 100 kOhm sources, whole and above 10 kHz | Sum with the latch record | noise bench with the detector, and its sum | Trip point, clean and with noise | CPU |
|---|---|---|---|---|---|---|---|
| typical | 0.089 mV rms | 0.071 mV rms | 0.077, 0.076 mV rms | 0.095 mV rms | 0.098, 0.113 mV rms | +0.26, +0.26 mV | 17.5 min |
| fast_hot | 0.094 mV rms | 0.082 mV rms | 0.087, 0.085 mV rms | 0.114 mV rms | 0.110, 0.133 mV rms | +0.26, +0.28 mV | 16.3 min |

The track gain is 64.5 and 68.7, the sampling switches leave 0.46 and 0.50 mV on each
sampled node, and the reset switches 0.98 and 1.06 mV on X and 0.60 and 0.65 mV on D. The
known cases read 0.96 and 1.00 of kT/C at both corners, because the two corners draw the
same sequence from the run's seed. An earlier typical run with the latch's points 100 ps
apart (commit 569bb94, other draws) read 0.073 mV with 0.072 mV ahead of the latch.

Ahead of the latch the transient reads 6% and 4% below .noise above 10 kHz, within its
own spread and the 2% that the 20 ns steps lose, so the injected sources and their sizes
stand. The S-curve reads 6% and 18% below the sum with the latch record, half a standard
deviation of its spread at typical and 1.4 at fast_hot, and every run so far has read
below it. Part of that is the latch record itself, which overstates its reset noise. Its
.noise of X1 also counts the channel noise of the copy switch that draws the reset noise,
which doubles the power there: it reads 1.37 mV rms on X against 0.98 mV here, where the
copies are left out of .noise.

The latch's own part in the comparator was then read directly, with every source ahead
of the latch silenced and narrower levels (`signoff sim crossings/crossings.toml
comparator_noise --corner CORNER --at slow_scale=0 --at level_step=LEVEL_STEP` on commit
4a0d262). What is left is the latch and the sampling switches' kT/C, whose part the held
difference gives.

| Corner | Levels apart | S-curve | Sampling switches | Latch alone, at the input and at SP - SN | Latch record at SP - SN | CPU |
|---|---|---|---|---|---|---|
| typical | 25 uV | 0.027 mV rms | 0.009 mV rms | 0.025 mV, 1.6 mV rms | 3.56 mV rms | 14.9 min |
| fast_hot | 35 uV | 0.027 mV rms | 0.009 mV rms | 0.026 mV, 1.8 mV rms | 5.12 mV rms | 14.9 min |

In the comparator the latch adds a half to a third of the record's noise, and its part
at the input is about 0.025 mV rms at both corners, a third of the part ahead of it. The
doubled reset noise can explain at most a factor of 1.41 of that. The latch record's bench
also resets the latch for only 5 ns of its 25 ns period, against about 500 ns here, and
whether that adds noise there has not been checked. With the latch's
part from these runs, the whole noise on the 100 kOhm sources is 0.080 and 0.089 mV rms
(the white .noise figure and the latch's part added in power), which the S-curves above
meet within their spread. With the detector as source in place of the 100 kOhm sources,
the same sum is 0.102 mV rms at typical and 0.113 mV rms at fast_hot, below the 0.15 mV
stretch target.

`benches/step_noise.sp` runs 100 trials of five periods each, alternating in sign: 300 mV
for 2.9 us, then 1 mV of opposite sign from an edge, judged at the edge 2 us later. The
code is set to 32 directly, where the S-curve bench puts the trip point at +0.26 mV at both
corners, within the step of about 0.47 mV. The bench also requires every decision 1.9 us
into each 300 mV step to be right. Each run is `signoff sim crossings/crossings.toml
step_noise --corner CORNER`.

| Corner | Commit | Wrong decisions after -300 mV (to +1 mV) | after +300 mV (to -1 mV) | CPU |
|---|---|---|---|---|
| typical | 0183981 | 0 of 50 | 0 of 50 | 21.8 min |
| fast_hot | 4a0d262 | 0 of 50 | 0 of 50 | 21.2 min |

With the trip point 0.26 mV off zero, the nearer of the two 1 mV steps is 0.74 mV from it,
about eight standard deviations of the noise, so no wrong decision is expected in 100.

## Calibration under the whole noise

trim_search keeps or drops each bit on one idle-input decision, so the comparator's noise
reaches the code. The calibration bench (`scripts/calibration_bench.sh`, a command bench
of the macro's configuration with rows of our own) runs the search inside the
real-number model at each corner's parameters, with the model's noise replaced by the
whole input-referred noise of one decision. The die offsets (500 a corner, fixed seeds)
are spread uniformly over the trip points of codes 2 to 61. After each wake-up the bench
takes the residual as the die's offset less the trip point of the final code with
THR = 0 and SEARCH low, step_mv (code - 31.5), and it checks that the model agrees on
that trip point. The row's figure is the worse of mean + 3 sigma and mean - 3 sigma,
signed. A far code is one more than a code away from the code that a noiseless search
with a settled DAC would find.

Each run is on commit b73731b. The noise of record comes from `model/whole_noise.txt`
(`signoff sim signoff/slicer.toml calibration --corner typical`, 28 CPU seconds). The
target and the run without noise use the same script with the noise file replaced, for
example `CAL_NOISE_FILE=<(printf 'typical 0.15\nslow_cold 0.20\nfast_hot 0.20\n') bash
scripts/calibration_bench.sh`.

| Whole noise (typical, slow_cold, fast_hot) | Corner | Noise | Mean | 3 sigma about the mean | Figure | Worst residual | Far codes |
|---|---|---|---|---|---|---|---|
| of record | typical | 0.47 mV | -0.005 mV | 1.22 mV | -1.23 mV | +1.31 mV | 39 |
| | slow_cold | 0.28 mV | -0.004 mV | 0.85 mV | -0.86 mV | -0.92 mV | 11 |
| | fast_hot | 0.78 mV | +0.025 mV | 1.81 mV | +1.83 mV | -2.39 mV | 98 |
| target | typical | 0.15 mV | -0.007 mV | 0.61 mV | -0.61 mV | -0.63 mV | 0 |
| | slow_cold | 0.20 mV | -0.011 mV | 0.70 mV | -0.71 mV | -0.76 mV | 3 |
| | fast_hot | 0.20 mV | -0.007 mV | 0.73 mV | -0.74 mV | -0.70 mV | 0 |
| none | typical | 0 | +0.013 mV | 0.41 mV | +0.43 mV | +0.35 mV | 0 |
| | slow_cold | 0 | +0.008 mV | 0.42 mV | +0.42 mV | -0.42 mV | 0 |
| | fast_hot | 0 | +0.012 mV | 0.44 mV | +0.46 mV | -0.29 mV | 0 |

With the noise of record the typical and fast_hot rows miss the 1 mV limit, and at the
target every corner meets it with 0.26 mV or more to spare. With 500 wake-ups the
figure carries about 3% of statistical spread. Model seeds 1 to 4 (die seeds 11 to 14)
at typical and 0.47 mV gave magnitudes of 1.17 to 1.38 mV with 200 wake-ups and 1.20 to
1.32 mV with 500 (`vvp -n build/calibration_bench/calibration_tb.vvp
+model_params=model/typical.params +model_seed=S +die_seed=S+10 +whole_noise_mv=0.47
+wakeups=N` on the bench's image, commit b73731b).

Without noise the residual should stay within half a step (0.23, 0.22 and 0.26 mV), but
25, 46 and 11 of the 500 dies end one code off and the worst residual reaches 0.76, 0.98
and 0.57 of a step. The model's preamplifier pole (122, 144 and 101 ns) still holds
1.7%, 3.1% and 0.7% of a trial's DAC change at the rising edge that decides on it,
500 ns after the code moved. The second trial moves the code by 16 steps, so its
decision sees up to 0.12, 0.21 and 0.06 mV of the previous code, and the search has no
redundancy to undo a wrong bit. These errors are part of every figure above. Whether
the transistors settle as slowly has not been checked.

The input noise runs (`scripts/input_noise.sh`) run in CI at every corner, inside the model
bench, which takes their total as the model's noise. They first run `benches/input_noise_track.sp`, the comparator in track
with the detector and replica as its source, as in the noise bench. That run prints the
input-referred noise from .noise, integrated until the spectrum has fallen 40 dB
(`track_mv_rms`), the gain from INP - INN to SP - SN at 1 kHz (`track_gain`) and the
sampled nodes' common mode in track (`common_mode_v`). The latch noise deck then runs at that
common mode, divides its sigma by that gain (`latch_mv_rms`) and adds the two parts as a
root sum of squares (`input_mv_rms`). No gain is assumed, so a second stage in the
preamplifier is followed. Two runs are needed because with the comparator's 300
transistors in the same circuit the S-curve's transient took five times as long, and
ngspice's `.if`, which could have dropped them after .noise, stops on the kit's
parameters.

The runs below are `signoff sim signoff/slicer.toml input_noise --corner CORNER` on commit
6405fe5, with the drawn blocks extracted, before the second preamplifier stage was added
(the figures with it are in the README's results, from the CI run). The scatter is one standard deviation of the
latch's sigma from the binomial counts of 150 decisions, for a Gaussian S-curve of the
measured width and trip point (`python3 scripts/scurve_scatter.py --sigma-mv 3.86
--trip-mv 0.92` at typical). CPU is the whole bench, both runs, on one core.

| Corner | Comparator in track | Gain to SP - SN | Common mode | Latch at SP - SN | Scatter | Latch at the input | Whole | Trip point | Integration time | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.151 mV | 7.98 | 0.425 V | 3.86 mV | 16% | 0.483 mV | 0.507 mV | +0.92 mV | 1.36 ns | 205 s |
| slow_cold | 0.143 mV | 7.77 | 0.378 V | 2.54 mV | 19% | 0.327 mV | 0.357 mV | +2.04 mV | 1.85 ns | 170 s |
| fast_hot | 0.163 mV | 8.28 | 0.498 V | 4.48 mV | 15% | 0.541 mV | 0.565 mV | +0.93 mV | 1.08 ns | 240 s |

The whole figure is 3.4 times the 0.15 mV target at typical, and 1.8 and 2.8 times the
0.20 mV target at slow_cold and fast_hot, so both rows stand on the pending list. The
latch gives 84 to 92% of the noise power. With 20 fF on SP and SN the
same latch read 3.56, 2.24 and 5.12 mV (commit d153db6), within the scatter of the table,
so the sampler's smaller load has not changed the latch's own noise. That record referred
its figures through the preamp_gain bench (8.18, 9.54 and 6.76), whose ideal bias current
gives 20% more gain at slow_cold and 20% less at fast_hot than the comparator shows with
its own bias, which is why the figures at the input moved more than those at SP - SN.

### Half the noise step

The injected noise is held for 100 ps, so it is white only up to 5 GHz. The same bench
with the step halved (`signoff sim signoff/slicer.toml input_noise --corner CORNER --at
ts_noise=50p`, commit 6405fe5) gave the figures below. The two steps draw different noise,
so the scatter of the difference is the root sum of squares of the two runs' scatters,
each from `scripts/scurve_scatter.py` at that run's own sigma and trip point.

| Corner | Latch at SP - SN, 100 ps | 50 ps | Difference | Scatter of the difference | Integration time, 100 and 50 ps |
|---|---|---|---|---|---|
| typical | 3.86 +- 0.63 mV | 3.37 +- 0.57 mV | -0.49 mV | 0.85 mV | 1.357, 1.356 ns |
| fast_hot | 4.48 +- 0.69 mV | 2.98 +- 0.53 mV | -1.50 mV | 0.87 mV | 1.084, 1.084 ns |

At typical the two steps agree within 0.6 standard deviations, and at fast_hot within
1.7. With 150 decisions a run, though, a change of less than about 40% cannot be told
from scatter, and both half-step figures came out lower. The half step takes twice the
CPU time (416 and 455 s).

Fast_hot was therefore run again with 32 decisions a level (480 in all) at both steps,
with the latch noise deck at the comparator's common mode there (`signoff sim
crossings/crossings.toml latch_noise --corner fast_hot --at vcm=0.4976 --at repeats=32`,
and the same with `--at ts_noise=50p`, commit 936226e).

| Step | Latch at SP - SN | Scatter | Trip point | CPU |
|---|---|---|---|---|
| 100 ps | 3.44 mV | 0.31 mV | +1.04 mV | 725 s |
| 50 ps | 3.14 mV | 0.29 mV | +1.19 mV | 1416 s |

The difference of -0.31 mV is 0.7 times its scatter of 0.43 mV, so halving the step
changes the latch's figure by less than about 25% (two standard deviations) at fast_hot.
They also put the 4.48 mV of the table above about 1.4 standard deviations high.

With the sampler holding SP and SN, the latch's decision time bench
(`signoff sim signoff/latch.toml latch_decide --corner CORNER`, commit 5064a21) decides
+1 mV in 6.88 ns and -1 mV in 6.23 ns at typical, against 6.10 and 6.08 ns on 20 fF, and
in 11.55 and 10.98 ns at slow_cold. At fast_hot it decides +1 mV as 0, although SP - SN
holds +0.99 mV when LCLK rises. Its trip point there lies between +1.0 and +1.5 mV
(`--at vd=1.5m` decides both signs right, the slower in 4.86 ns). On 20 fF the same latch
decided +-1 mV right at every corner, so the sampler's smaller load moves the trip point.
Behind the first stage alone that is 0.12 to 0.18 mV at the comparator input, and behind both
stages under 0.025 mV, which the trim search calibrates out with
the rest of the offset, but the latch's decide row fails at fast_hot and stands on the
pending list. The latch_decide rows at the crossings above come from the 20 fF bench.
Those figures came from a bench that still fed the sampler at the first stage's 0.43 V
through 10 kOhm. Fed as the second stage feeds it (0.49 V through 500 kOhm with 15 fF),
the latch decides +-1 mV right at every corner, in 6.74, 11.33 and 5.16 ns at typical,
slow_cold and fast_hot, and the row is met (design failures).

At typical the latch gives three times the comparator's part at the input. Its X and D
nodes hold a few femtofarads and it integrates for about 1.4 ns before the NMOS pair
regenerates, so both its channel noise and the kT/C left by its reset switches refer back
to several millivolts at its input, and a gain of 8 ahead of it does not make that small.
The second preamplifier stage now puts a gain of about 64 ahead of it, and in the CI run
of c7e5a1b the latch adds 0.057, 0.035 and 0.048 mV at the input at typical, slow_cold and
fast_hot, for a whole noise of 0.114, 0.097 and 0.120 mV.
