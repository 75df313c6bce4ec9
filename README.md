# tavwake-slicer

tavwake-slicer is a SKY130 hard macro, the always-on slicer of an 868 MHz OOK wake-up
receiver. It takes the carrier from an off-chip L match of Q 10 and returns a sliced data
bit at 100 kb/s on a 1 MHz sample clock. A power-down pin stops every current path, and
after each power-down the macro calibrates its own offset before it raises READY.

A thick-oxide NMOS source follower in weak inversion rectifies the carrier into a DC
step, and an identical replica with no RF sets the reference. Each has a sink of about
1.2 uA, so its output falls back from a strong envelope within about a microsecond. A
resistively loaded PMOS preamplifier of two stages amplifies the difference by about 64,
a 6-bit current DAC in the first stage's loads trims the offset, and a dynamic latch
decides on each rising clock edge. Sampling switches sit between the preamplifier's second
stage and the latch. They open before the latch fires, and once the latch has
decided, its sampled nodes are shorted together and released just before the switches
close again. The latch therefore never kicks the detector's high-impedance node, and each
sample starts without memory of the last one. This is technique II of Figueiredo and
Vital, "Kickback Noise Reduction Techniques for CMOS Latched Comparators" (IEEE
Transactions on Circuits and Systems II, July 2006), Section III-C.

The preamplifier's second stage is there for the latch's noise. The StrongARM latch
integrates for only 1.1 to 1.9 ns on nodes of a few femtofarads, so its own noise is about
3.9 mV rms at its input at typical. Behind the first stage alone (a gain of 8) that was
0.48 mV at the comparator input, three times the rest of the noise. The second stage is a
PMOS pair of W/L 10/1 on a 2 uA tail of eight VBP units with 500 kOhm loads, a gain of
6.7 to 9.6 on its own extracted layout. Its outputs sit near the first stage's 0.5 V
common mode, so the sampler and latch work as before. Behind both stages (61 to 69 in
place) the latch adds 0.035 to 0.057 mV, and the whole input-referred noise is 0.10 to
0.12 mV rms. The stage also puts one more stage between the latch and the detector, and
extracted kickback fell from 0.51 to 0.10 mV at fast_hot. It costs 2 uA and about
5000 um2.

```
 RF_IN --||--+--[envelope_detector]---INP--+                          CLK, PD (level shifted)
   Cc        |   source follower, 1 pF     | 1 pF                               |
            Rb   replica (no RF), 1 pF ---INN--+ 1 pF                           v
                                           [preamp]--OUTP/OUTN--[gain_stage]-->[sampler]-->[latch]--> DOUT
                                              ^ 250 fF each                     ^ equalise   | decided
                           [bias] ------------+                                 +------------+
                      beta multiplier         |
                      + start-up          [trim_dac] <-- TRIM[5:0], SEARCH -- [trim_search] <-- DOUT, CLK, PD, THR
                                                                                  --> READY
```

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| RF_IN | input | analog | carrier from the matching network, DC at 0 V |
| CLK | input | VCCD | 1 MHz sample clock, 50% duty |
| PD | input | VCCD | power-down, active high; resets the logic; must be high during power-up |
| THR[1:0] | input | VCCD | slicing threshold, THR x 0.5 mV above the calibrated null |
| DOUT | output | VCCD | sliced bit, valid from 50 ns after each rising CLK edge to the next |
| READY | output | VCCD | calibration done; DOUT is data from the next rising edge |
| TRIM[5:0] | output | VCCD | trim code in use |
| VDDA, VCCD, VSS | supply | | 1.7 to 1.9 V each, independently; one ground |

The macro calibrates only after a power-down, and the trim step follows n kT/q. PD must
therefore be pulsed, with the RF input idle, before the temperature moves 10 C from the
last calibration. A code found at 0 C against +7.6 mV of offset leaves 0.28 mV at 10 C
(drift bench, slow_cold, outside CI), which still fits the 1 mV limit with the
calibration's own half step. trim_search has no power-on reset, so PD must be high while the
supplies come up, or be pulsed once after they settle. Powered up with PD low, the macro
can raise READY on an uncalibrated code.

Data is promised from -40 dBm up to -20 dBm of available power at the match input.
After a carrier of up to -20 dBm ends, DOUT is valid again from 2 us on (recovery
bench, outside CI, all three corners). The absolute maximum RF input is -10 dBm through the Q 10 match (1.96 to 1.98 V peak at RF_IN). At
VDDA 1.9 V every detector device and the preamplifier's input pair then stay within the
kit's operating voltages, active and in power-down. The worst device is the 1.8 V sink's
drain, at 0.82 of its rating while active, and in power-down the follower's gate-drain
voltage of -3.7 V, at 0.68 (overstress deck at all three corners, outside CI). After a
-10 dBm carrier the macro decides right again 2 to 4 us after it ends (recovery bench at
all three corners, outside CI).

## Results

The figures below come from `bash .ci/run` on a clean clone of commit d8f348f (HOME
empty, shared/ beside it), started at 05:46 UTC on 2026-12-27 with nothing else running ("CI
run"). Every analog block was simulated from its extracted layout (capacitance only): the
detector, bias, both preamplifier stages, trim DAC, sampler, latch and the eleven level
shifters ("ext"). The model bench's figures are those of its runs on c0ea838, from which the
committed parameter files were written, and the CI run fitted the same parameters.
Clean-clone runs of f1c9232 and a21b26c gave the same figures in 41.7 and 41.2 minutes, with
300 test items passed and none failed (one test of a run-time check that d8f348f replaced
by construction has gone since). A clean-clone run of 821656f, the same code with the model
bench's old time-outs, was stopped 30 minutes in, when its model bench could no longer end
within them; every suite and block configuration that had ended by then had passed.
"Model" is the real-number model with the parameters that its bench fitted at that corner
in the same run. Where a row is held at one corner only, the other columns are empty. Rows
marked "own" are the project's own, not the specification's.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|
| function_typical, carrier | receive.errors | 0 bits | 0 | 0 | 0 | CI run, ext |
| wakeup | receive.wake_us | at most 50 us | 29.3 | 29.3 | 29.3 | CI run, ext |
| step | step.errors | 0 decisions | 0 | 0 | 0 | CI run, ext |
| kickback | kickback.peak_mv | at most 1.0 mV | 0.021 | 0.012 | 0.102 | CI run, ext |
| offset | offset.offset_cal_mv, mean and 3 sigma of 30 samples | within +-1.0 mV | -0.43 to +0.42 | | | CI run, ext, drawn detector pair as the source |
| offset_untrimmed | offset.offset_raw_mv, mean and 3 sigma | printed | -8.53 to +6.93 | | | CI run, ext |
| noise | noise.input_mv_rms, estimate from .noise to 1 THz | at most 0.15 mV rms (stretch) | 0.097 | | | CI run, ext |
| input_noise, input_noise_extremes (own) | model.input_mv_rms, comparator in track from .noise and latch from an S-curve, root sum of squares | at most 0.15 mV at typical, 0.20 mV at slow_cold and fast_hot | 0.113 (latch 0.057, track 0.097) | 0.096 (0.035, 0.089) | 0.119 (0.048, 0.109) | CI run, ext |
| powerdown | powerdown.ivdda_na, VCCD 1.7 and 1.9 V | at most 100 nA | 0.27 | 0.23 | 0.51 | CI run, ext |
| logic_leakage | powerdown.ivccd_na, VCCD 1.7 and 1.9 V | printed | 0.93 to 1.38 | 0.90 to 1.33 | 3.12 to 4.17 | CI run, synthesised netlist on the kit's cells, analog blocks ext |
| active | active.idd_ua | at most 20 uA | 11.57 | | | CI run, ext |
| startup | startup.settle_us | at most 10 us | 1.47 | 1.62 | 1.34 | CI run, ext |
| model_agreement | model.rf_1mv_error_db, model minus transistors | within +-1 dB | +0.0007 | +0.0013 | -0.0005 | CI run, model against the ext detector through the match |
| model_convergence (own) | model.step_convergence_pct, the bench's detector step extrapolated to zero time step against the same from half its step limits | within +-2% | +0.22 | +0.24 | +0.20 | CI run, ext |
| model_pattern | model.pattern_errors, 8 bits at -45 dBm, slow_cold parameters at 0 C | 0 bits (stretch) | | 0 | | CI run, model |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 checks, 0 outputs | 0, 0 | | | CI run, Icarus around the model's typical parameters |
| cal_typical, cal_slow_cold, cal_fast_hot (own) | calibration.cal_3sigma_mv_CORNER, worse of mean +- 3 sigma of 500 wake-ups | within +-1.0 mV | -0.54 | -0.49 | -0.56 | CI run, Icarus around each corner's model parameters with its whole noise |
| flow_routing, flow_setup, flow_hold | flow.route_violations, setup_slack_ns, hold_slack_ns (worst of ss_n40C_1v60 and ff_n40C_1v95, 5% derate) | 0 violations, slack at least 0 | 0, 19.985 ns, 0.081 ns | | | CI run, routed |
| logic_leakage, routed (own, printed) | flow.leakage_na, VCCD 1.8 V, PD high | printed | 1.715 | | | CI run, routed netlist on the kit's cells |
| recovery (own row) | recovery.recovery_errors after a -20 dBm pulse | 0 decisions | 0 | 0 | 0 | crossings record, outside CI, commit 1d59007, comparator ext, detector and bias schematic, before the second stage |
| comparator_noise (own, printed) | comparator_noise.input_mv_rms, S-curve of the whole comparator with device noise in every block | printed | 0.089 | | 0.094 | crossings record, outside CI, commits 0183981 and 4a0d262, comparator ext, detector and bias schematic |
| step_noise (own row) | step_noise.wrong_decisions, the step row's case over 100 trials with device noise | 0 decisions | 0 | | 0 | crossings record, outside CI, commits 0183981 and 4a0d262, comparator ext, detector and bias schematic |

The drawn blocks' own rows, from the same CI run:

| Block | Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| envelope_detector | envelope at -40 dBm, match tuned to the block | at least 4 mV | 8.67 | 9.71 | 7.30 |
| bias | PD released to the VBP unit current within 1% | at most 10 us | 1.88 | 2.11 | 1.68 |
| preamp | differential gain | at least 6 | 8.16 | 9.52 | 6.75 |
| gain_stage | differential gain | at least 6 | 8.26 | 9.64 | 6.74 |
| trim_dac | worst bit weight error | within 0.1 LSB | 0.0018 | 0.0024 | 0.0015 |
| sampler | hold error at 8 mV | within 0.8 mV | -0.078 | -0.059 | -0.099 |
| latch | LCLK to DECIDED at 1 mV | at most 20 ns | 6.74 | 11.33 | 5.16 |
| level_shifter | worst static leakage, either state and direction | at most 1 nA | 0.011 | 0.013 | 0.019 |

Each of them has zero DRC errors and an LVS match, and every configuration ends SIGNOFF
PASS but the sampler's, which is open on its listed fault.

With the detector drawn, the untrimmed offset widened from -7.1 to +6.3 mV to -8.5 to
+6.9 mV, still inside the trim range of +-14.8 mV at typical (a step of 0.47 mV). The
benches' match is tuned to the drawn detector's 66 fF input (297 fF shunt). The detector
alone gives 8.7 mV of envelope at -40 dBm at typical, about eight times the 1 mV
threshold, where the first estimate was 15 mV.

The whole input-referred noise is the comparator in track from .noise, with the detector
and replica as its source and the sampled nodes' kT/C, and the latch's own noise from an
S-curve with its device noise injected in transient and its inputs held by the sampler,
referred to the input through the gain that the same runs measure. The model bench runs
it beside its detector runs and takes it as the model's noise. Behind the second stage
the latch adds 0.035 to 0.057 mV at the input. The latch's part carries about 16% of
statistical scatter from its 150 decisions. Outside CI, an S-curve of the whole comparator
with device noise injected in every block gave 0.089 and 0.094 mV at typical and fast_hot
on 100 kOhm sources, and the step row's case decided right in 100 noisy trials at both
corners (crossings record, with the detector and bias still schematics).

The calibration bench runs 500 wake-ups in the model at each corner with that corner's
whole noise, and the calibrated residual stays within 0.56 mV at 3 sigma. Without noise
up to 47 of the 500 dies end one code off, because the first stage's pole has not quite
settled from the previous trial's DAC move when the next decision is made. That case is on
the pending list until the transistors' settling is compared.

The model agrees with the transistors within 0.002 dB at every corner, with the model fitted
from the extracted detector's runs at converged time steps (within 0.25% of the same at half
the step limits). The planted circuit fault that should move a figure of the
model and be caught by its row is still missing. Eleven slips of the detector were tried
(see the design failures), and each was either followed by the model's fit or stopped the
model bench, which signoff does not count as a catch. It stands on the pending list.

The planted faults: the sampling switches wired to the comparator inputs are caught by the
kickback row, the latch's dummy gates and the bias's swapped finger island by LVS, and the
saturation test on the wrong bit of trim_search by the logic bench. The sampler's planted
layout fault is no longer caught: behind the second stage its unmirrored stub moves the
held difference by only 0.4 mV, inside the hold row, and it is a listed miss.

The run took 40.9 minutes on 8 cores, with 299 test items passed and none failed. The
macro's spec group took 2383 s and its faults 59 s. Every finger of the drawn detector and
bias is a device of its own in the extracted netlists, so the benches that carry them are
slower than with the schematics. Measured from each run folder's first to last file, with
one thread a run and the machine shared by every bench: receive 5774 s (three runs, each
about 32 minutes), model 4770 s (three runs of about 26 minutes, started 13 minutes in),
offset 2353 s (30 samples), step 952 s, active 919 s, powerdown 444 s, flow 387 s,
kickback 236 s, calibration 62 s, and startup, noise and logic under 30 s each. The CPU
time of the run was not measured. The model bench's detector runs, now at converged time
steps, need about twice the CPU time of the earlier runs at ngspice's own step control;
its fit runs took 16 minutes beside the receive bench, and its last runs, at 2.5 ps, end
the whole run. The 30-minute aim is not met, and the CI time stands on the pending list.

## Model

`model/tavwake_slicer_model.sv` is a real-number model of the whole macro for chip-level
simulation in Icarus. RF_IN is the peak EMF of the 50 Ohm source ahead of the match, in
volts, and the other ports are the macro's. The model follows the signal path as
equations: the match gain, the detector law Vt ln I0(A / (n Vt)) scaled by a gain, the
envelope's rise and its sink-limited fall, the preamplifier's pole, the offset and the
trim DAC's step with SEARCH's half step, an input-referred noise sample from a seeded
generator at each rising edge, and the latch's decision time. The trim_search RTL itself
runs inside it, so wake-up and calibration behave as on silicon. Every parameter is read
from a file given as `+model_params=FILE`; `model/typical.params` and
`model/slow_cold.params` are generated by the model bench (their first lines name the
run). `+model_seed=N` sets the noise seed and `+model_offset_mv=X` adds a die's own offset.
The model's function `emf_of_dbm` gives the RF_IN value for an available power in dBm.

The model bench (`scripts/model_bench.py`, a command bench of `signoff/slicer.toml`) makes
the parameters at each corner from block runs on the corner's netlists: the bias and the
detector through the bench's match, loaded by the preamplifier, at -60, -45 and -40 dBm
(the law, the match gain, rise and fall), and the preamplifier with the trim DAC on the
detector's outputs (gain, pole, offset, step and wake-up). The rectified step converges
only in first order in the time step, so each detector level runs with Gear at step limits
of 5 and 10 ps, and the step is extrapolated to zero step; rise, fall and RF_IN come from
the 5 ps run. The carrier is a 0.75 us pulse after a 0.1 us baseline, the step is read
over its last 0.2 us, and only the -45 and -40 dBm runs go on 0.5 us after it for the
fall. The law's two parameters are fitted by least squares on the logarithm of the step.
The bench then finds the RF level for a 1 mV envelope step on the model, by bisection in
Icarus, and on the transistors, by a bracket of 0.25 dB either side of the model's level
and an interpolation in dB. The three fit levels run side by side, then the bracket's two
ends beside a run at 2.5 ps at the low end: there the step extrapolated from 2.5 and 5 ps
is compared with the bench's own, and the difference is printed as step_convergence_pct,
which an own row (model_convergence) holds within 2%. A bracket that does not hold the 1
mV step is widened and then halved until it is 0.5 dB wide again. None of the fit levels
lies within 2 dB of the compared level, and the bench stops if one does. It prints the
difference as rf_1mv_error_db and runs the 8-bit pattern at -45 dBm through the model. The
model's noise is the macro's whole input-referred noise, from `scripts/input_noise.sh`,
which the bench runs beside the detector runs: the comparator in track with the detector
and replica as its source (`.noise` to 1 THz at the sampled nodes, so the sampled kT/C is
in), then an S-curve of the latch with its device noise injected in transient and the
sampler holding its inputs, referred to the input through the gain that the first run
measures. The bench prints the parts (track_mv_rms, latch_mv_rms) and the total
(input_mv_rms), which has rows of our own: at most 0.15 mV at typical and 0.20 mV at
slow_cold and fast_hot.

The records that CI does not run use the model with the slow_cold parameters:
`make model-sweep` writes bits in error against RF level into `doc/model_sweep.csv`
(1000 PRBS-9 bits a level), and `make model-long` sends 20000 bits at -45 dBm into
`doc/model_long.csv`.

## Logic

trim_search is checked three ways. `tests/logic.sh` runs its bench around a behavioural
comparator, six RTL mutants and both SPICE views. The logic bench (`scripts/logic_bench.sh`,
a command bench at typical) runs `tb/logic_model_tb.sv` around the model: calibration
against die offsets from -17 to +17 mV, THR saturation at 63, READY one clock after the
first data decision, PD raised in the middle of the search and three wake-ups in a row.
Each case runs once with the model's noise set to zero, where the code must be exact,
and once with the noise, where a neighbouring code is accepted only if its boundary lies
within 3 sigma of the offset. `tb/logic_reset_tb.sv` counts every output that is unknown
after PD and after its release. The planted fault (the saturation test on the wrong bit
of the sum) makes the logic bench fail.

The calibration bench (`scripts/calibration_bench.sh`, a command bench with no corners)
runs `tb/calibration_tb.sv` around the model once for each corner's parameter file, with
the model's noise replaced by that corner's whole input-referred noise from
`model/whole_noise.txt`. It spreads 500 die offsets uniformly over the trip points of codes
2 to 61, and after each wake-up takes the residual as the die's offset less the trip point
of the final code with THR = 0. It prints for each corner the mean, 3 sigma about the mean,
the worst residual, the number of codes more than one code from a noiseless search, and
`cal_3sigma_mv_CORNER`, the worse of mean + 3 sigma and mean - 3 sigma. The whole-noise
file holds the figures of record until a bench in CI measures them. `tests/calibration.sh`
checks the figures on round parameters with known answers and on broken inputs.

`make flow` (`bash scripts/flow.sh`) takes trim_search through the stock
OpenROAD-flow-scripts flow on sky130hd in about 4 minutes on one core, at low priority. It
starts afresh in `build/flow/` (or in the run folder that signoff gives it) and writes
nothing into `$FLOW_HOME`. The flow repairs timing at two Liberty corners, ss_n40C_1v60
and ff_n40C_1v95, which lie outside the macro's 1.7 to 1.9 V and 0 to 70 C. At 1.6 V the
cold view is the slower one for this netlist, so we use it as the slow corner. Once the
design is routed, the script times it in one OpenROAD session per corner, each with only
that corner's Liberty loaded, parasitics from the kit's OpenRCX rules (max RC at the slow
corner, min at the fast one) and a 5% derate, early and late. A loaded net without
parasitics, or a broken slew, capacitance or fanout limit, stops the script. The flow's
final netlist, which has no tap, fill or decap cells, is converted with
`scripts/gl2spice.py` and simulated in ngspice at typical with PD high and CLK low, for
the leakage.

| Port | Constraint |
|---|---|
| CLK | 1000 ns, 0.25 ns uncertainty; every register runs on the falling edge |
| DOUT | valid 0 to 50 ns after the rising edge, read on the falling edge |
| THR[1:0] | 0 to 200 ns after the rising edge (static during the search) |
| PD | asynchronous; at most 20 ns into the synchroniser, no hold or removal check |
| TRIM[5:0], SEARCH, READY | valid within 100 ns of the falling edge, so the DAC settles in the 400 ns before the next rising edge |

The setup figure is the 20 ns bound on PD; register and port paths have hundreds of
nanoseconds of slack. The worst hold path is a register feeding back into itself at the
fast corner. `tests/flow.sh` checks the figure reading on report snippets and stand-in
netlists without running the flow.

## Tools

The project needs the tools of this machine kind: ngspice 45 with XSPICE and d_cosim,
xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts flow in `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. matplotlib, from pip, is needed by
`make datasheet` only. `signoff run` judges every row of the specification and ends
with a verdict line. Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up and runs:

| Command | What it does |
|---|---|
| `make bench-receive` | builds the netlists and the logic, then runs the main bench (whole macro, wake-up, calibration and a -40 dBm pulse) at the typical corner |
| `make test` | builds everything, runs the project's own tests, the whole `signoff run` of the macro and of each drawn block, and prints the pending list |

| Other commands | What they do |
|---|---|
| `make bench-NAME CORNER=slow_cold` | runs any other bench at one corner |
| `make flow` | takes trim_search through the stock OpenROAD flow into `build/flow/` and prints its route, slack and leakage figures |
| `make model-sweep`, `make model-long` | the model's records of bits in error against RF level and of a long pattern, into `doc/` |
| `make datasheet` | runs the datasheet's benches into `build/datasheet/` (about 38 CPU minutes on d4a9e8e, the offset samples on two cores) and draws the PNGs and their captions into `doc/plots/` |

The records that are too long for CI (the recovery case, the drift case, the latch's own noise, the
whole comparator's noise and the crossings of the supply, temperature and passive ranges) run from
`crossings/crossings.toml`, for example
`signoff sim crossings/crossings.toml recovery --corner slow_cold`, and are kept in
`doc/crossings.md`. Recovery from the absolute maximum runs the recovery bench with its
strong pulse raised: `scripts/outside_ci.sh recovery typical prf_strong_dbm=-10`.

## Layout

Every analog block is drawn by one short Magic Tcl script in `layout/`, and `make layout`
writes their GDS into `build/layout/`. In each preamplifier stage the input pair is in
common centroid with dummies and the loads are interdigitated. The DAC's units form one
common-centroid array inside a dummy ring, and each unit and each dummy is one W=1.5,
L=12 device (122 extracted transistors). The sampling switches and their dummies are
mirrored about the sampler's axis with the equaliser on it, and the latch's pairs are
mirrored with dummies. The detector and its replica share one thick-oxide row in common
centroid with dummies, their coupling and filter capacitors are four equal MIM cells placed
as mirror images, the gate bias resistors are interdigitated bars, and RF_IN leaves the
coupling capacitor by a 3 um track on the side away from INP and INN. In the bias the
K = 4 device's sixteen fingers are interdigitated with the unit device's four about one
centroid, and the PMOS mirror row keeps its outputs centred on the reference. The level
shifter's cross-coupled pairs and output inverters are mirror images. Each block has its
own configuration of kind analog (`signoff/NAME.toml`) with DRC, LVS, extraction and one
row on the block alone, and the macro's configuration simulates all eight extracted
netlists (capacitance only). The pictures below are drawn from the GDS with KLayout by
`python3 scripts/datasheet_plots.py --only layouts`, which `make datasheet` also runs.

| Block | Row on the block alone | Picture |
|---|---|---|
| envelope_detector | envelope at -40 dBm through the match tuned to the block, at least 4 mV | `doc/plots/layout_envelope_detector.png` |
| bias | PD released to the VBP unit current within 1%, at most 10 us | `doc/plots/layout_bias.png` |
| preamp | differential gain, at least 6 | `doc/plots/layout_preamp.png` |
| gain_stage | differential gain, at least 6 | `doc/plots/layout_gain_stage.png` |
| trim_dac | each bit within 0.1 LSB of its binary weight | `doc/plots/layout_trim_dac.png` |
| sampler | error added to 8 mV when the switches open, within 0.8 mV | `doc/plots/layout_sampler.png` |
| latch | LCLK to DECIDED at 1 mV, at most 20 ns | `doc/plots/layout_latch.png` |
| level_shifter | static leakage in either state and crossing direction, at most 1 nA | `doc/plots/layout_level_shifter.png` |

The planted layout faults are an end dummy of the latch's input pair strapped to the wrong
net and one island of the bias's K = 4 device drawn as unit-device fingers. LVS catches
both.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bias, envelope_detector, preamp, gain_stage, trim_dac, sampler, latch, level_shifter) |
| `spice/` | hand-written levels above them (comparator, crossings, tavwake_slicer) |
| `layout/` | Magic Tcl scripts of the drawn blocks, one for each leaf cell |
| `rtl/` | trim_search in SystemVerilog and its build |
| `model/` | the real-number model of the macro and its generated parameter files |
| `flow/` | OpenROAD flow set-up of trim_search: configuration, constraints, per-corner timing script and leakage deck |
| `tb/` | the trim_search testbenches (around a behavioural comparator and around the model) and the model's testbenches |
| `benches/` | ngspice decks, one for each figure of the specification; `benches/model/` holds the model bench's block decks and `benches/datasheet/` the datasheet's own |
| `signoff/` | the sign-off configurations (the macro and each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration for records outside CI |
| `scripts/` | generators (trim_dac schematic, logic netlist), the model bench and its input noise runs, the flow script, the logic and calibration benches, the S-curve scatter and the datasheet plots |
| `tests/` | the project's own tests; `tests/cases/` holds their inputs |
| `doc/` | the datasheet, design review, design failures, the crossings record, the model records and the plots (`doc/plots/`) |
