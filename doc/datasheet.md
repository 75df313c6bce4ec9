# tavwake-slicer datasheet

tavwake-slicer is the always-on slicer of an 868 MHz OOK wake-up receiver, a hard macro on
SKY130. It takes the carrier from an off-chip L match of Q 10, rectifies it, compares the
envelope with a calibrated threshold once per 1 MHz clock and returns the sliced bit at
100 kb/s. It draws under 12 uA while it receives and under 1 nA of analog current in
power-down, and after every power-down it trims its own offset before it raises READY.

A thick-oxide NMOS source follower in weak inversion rectifies the carrier, and a replica
with no RF sets the reference. A resistively loaded PMOS preamplifier of two stages
amplifies the difference by about 64, a 6-bit current DAC in the first stage's loads trims
the offset, and a StrongARM latch decides on each rising clock edge. Sampling switches sit
between the second stage and the latch. They open before the latch fires, and once the latch has decided its
sampled nodes are shorted and released just before the switches close again, so the
latch never kicks the detector's high-impedance output. A small logic block (trim_search)
runs the offset search after each power-down.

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

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| RF_IN | input | analog | carrier from the matching network, DC at 0 V |
| CLK | input | VCCD | 1 MHz sample clock, 50% duty |
| PD | input | VCCD | power-down, active high; resets the logic; must be high during power-up |
| THR[1:0] | input | VCCD | slicing threshold, THR x 0.5 mV above the calibrated null |
| DOUT | output | VCCD | sliced bit, valid from 50 ns after each rising CLK edge to the next |
| READY | output | VCCD | calibration done; DOUT is data from the next rising edge |
| TRIM[5:0] | output | VCCD | trim code in use (the code found plus THR, at most 63) |
| VDDA | supply | | analog supply |
| VCCD | supply | | logic supply |
| VSS | ground | | common ground |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDDA | 1.7 | 1.9 | V |
| VCCD, independent of VDDA | 1.7 | 1.9 | V |
| Temperature | 0 | 70 | C |
| CLK frequency | | 1 | MHz |
| Available RF power at the match input, for data | -40 | -20 | dBm |
| Matching network | lossless L match of Q 10 (92 nH series, 297 fF shunt with the macro's 66 fF input) | | |

## Absolute maximum ratings

| Parameter | Rating | Basis |
|---|---|---|
| RF input | -10 dBm through the Q 10 match (1.96 to 1.98 V peak at RF_IN) | overstress deck at VDDA 1.9 V, all three corners, active and in power-down: the worst device at 0.82 of its rating active and 0.68 in power-down |
| VDDA, VCCD | 1.9 V | the highest supply that was simulated; no device was checked above it |

After a -10 dBm carrier the macro decides correctly again 2 to 4 us after the carrier ends.

## Electrical characteristics

The corners are typical (tt, both supplies 1.8 V, 27 C), slow_cold (ss, VDDA 1.7 V, VCCD
1.9 V, 0 C, high R and C) and fast_hot (ff, VDDA 1.9 V, VCCD 1.7 V, 70 C, low R and C).
"Ext" means every analog block (detector, bias, both preamplifier stages, trim DAC,
sampler, latch and the level shifters) simulated from its extracted layout (capacitance
only).
"Model" is the real-number model with the parameters that its bench fitted at that
corner. Unless a row says otherwise, the figures come from the CI run named in the
README's results section.

| Parameter | Condition | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| Carrier detected | -40 dBm, 3 us pulse | 0 errors | 0 | 0 | 0 | ext |
| Wake-up, power-down to calibrated first bit | | 50 us max | 29.3 us | 29.3 us | 29.3 us | ext |
| Decision after a 300 mV step | 1 mV of opposite sign 2 us later, 100 kOhm source | 0 errors | 0 | 0 | 0 | ext |
| Peak kickback at the 100 kOhm source | | 1.0 mV max | 0.021 mV | 0.012 mV | 0.102 mV | ext |
| Offset after calibration | mean and 3 sigma of 30 mismatch samples | within +-1.0 mV | -0.43 to +0.42 mV | | | ext |
| Offset before trim | mean and 3 sigma | | -8.5 to +6.9 mV | | | ext |
| Trim step and range at the input | | | 0.47 mV, +-14.8 mV | | | ext |
| Input-referred noise | estimate from .noise, comparator in track | 0.15 mV rms (stretch) | 0.097 mV rms | | | ext |
| Whole input-referred noise | .noise in track and the latch's S-curve, root sum of squares | 0.15 mV rms at typical, 0.20 mV at the others (own) | 0.113 mV rms | 0.096 mV rms | 0.119 mV rms | ext |
| Offset after calibration with that noise | worse of mean +- 3 sigma, 500 wake-ups of the model | within +-1.0 mV (own) | -0.54 mV | -0.49 mV | -0.56 mV | model |
| Analog supply current, power-down | VCCD 1.7 and 1.9 V | 100 nA max | 0.27 nA | 0.23 nA | 0.51 nA | ext |
| Logic leakage, power-down | VCCD 1.7 to 1.9 V, logic held in reset | | 0.93 to 1.38 nA | 0.90 to 1.33 nA | 3.12 to 4.17 nA | synthesised netlist |
| Active current, both supplies | calibrated and receiving | 20 uA max | 11.57 uA | | | ext |
| Bias start-up | within 5% of final current | 10 us max | 1.47 us | 1.62 us | 1.34 us | ext |
| RF level for a 1 mV envelope step, model minus transistors | | within +-1 dB | +0.0007 dB | +0.0013 dB | -0.0005 dB | model |
| RF level for a 1 mV envelope step, transistors | | | -49.5 dBm | -50.2 dBm | -48.4 dBm | ext |
| RF_IN amplitude at -40 dBm | | | 60.8 mV | 60.7 mV | 60.9 mV | ext |
| 8-bit pattern at -45 dBm | slow_cold parameters at 0 C | 0 errors (stretch) | | 0 | | model |

## Power-down and wake-up

PD high stops every current path of the analog blocks, holds DOUT low and resets
trim_search. When PD falls, the bias is within 5% of its final current in 1.3 to 1.6 us,
and the logic waits for two clocks of its reset synchroniser and 20 settling clocks
before it starts the search. The search takes one idle-input decision a clock, MSB
first, with SEARCH high, which moves the trip point down by half a step. It then drops
SEARCH, applies the code found plus THR, saturated at 63, and raises READY one clock
later, so the first rising edge that sees READY high has already made a data decision.
From the release of PD to the first calibrated bit takes 29.3 us at every corner.

trim_search has no power-on reset, so PD must be high while the supplies come up, or be
pulsed once after they settle. Powered up with PD low, the macro can raise READY on an
uncalibrated code.

![Wake-up at typical](plots/wakeup.png)

The RF input must be idle (no carrier) from the release of PD until READY rises, because
every decision of the search is taken as the offset.

## Using THR and recalibration

THR sets the slicing threshold in trim steps above the calibrated null, one step being
0.47 mV at the comparator input at typical (0.43 mV at slow_cold, 0.51 mV at fast_hot).
THR = 2 puts it near 1 mV, which the 8.7 mV envelope of a -40 dBm carrier at typical
clears more than eight times. THR = 0 leaves the residual of the search,
within half a step of zero, and with the comparator's noise (about 0.11 mV rms) an idle
input then reads 1 on a large share of the edges, so THR = 0 is for test only. With THR = 2
an idle input lies at least 6 sigma below the threshold, even with the search's half step against it.

The trim step follows n kT/q and the offset moves with temperature, so the calibration
holds only near the temperature at which it ran. Pulse PD, with the RF input idle, before
the temperature has moved 10 C from the last calibration. A code found at 0 C against
+7.6 mV of offset leaves 0.28 mV at 10 C (drift bench at slow_cold, outside CI).

## Typical curves

The curves come from `make datasheet` on commit d4a9e8e, with every analog block simulated
from its extracted layout, but for the bits in error, drawn from the model sweep of commit
be48ac1. Each plot's caption file in `doc/plots/` names its run or data.

Kickback at the detector's 100 kOhm source node against the differential input level, at
typical and fast_hot. The switches, the equaliser and the second preamplifier stage keep
it to a few tens of microvolts at typical. At 300 mV the first stage's input device that
carries the whole tail goes into triode, and at fast_hot its Cgd couples about 0.1 mV back.

![Kickback against input level](plots/kickback_levels.png)

Offset before and after trim over 30 mismatch samples at typical: sigma 2.58 mV before
and 0.142 mV after.

![Offset before and after trim](plots/offset.png)

Input-referred noise density at typical, from .noise with the comparator in track. It
integrates to 0.097 mV rms with the detector, of which the comparator gives 0.052 mV. The
latch's own part, from an S-curve with its device noise injected, adds 0.057 mV, for a
whole input-referred noise of 0.113 mV rms.

![Input-referred noise](plots/noise.png)

Bits in error against RF level through the model with the slow_cold parameters (1000
PRBS-9 bits a level, `make model-sweep` on commit be48ac1, drawn by
`scripts/datasheet_plots.py --only model_sweep`). The model's noise is the whole
input-referred noise of the slow_cold corner, 0.096 mV rms.

![Bits in error against RF level](plots/bit_errors.png)

## Real-number model

`model/tavwake_slicer_model.sv` has the macro's pins, with RF_IN as the peak EMF of the
50 Ohm source ahead of the match, in volts (a real). It needs `+model_params=FILE`, and
takes `+model_seed=N` for its noise and `+model_offset_mv=X` for a die's own offset. Its
function `emf_of_dbm` converts an available power in dBm into the RF_IN value. It
runs the trim_search RTL, so it needs `rtl/trim_search.sv` beside it. Its equations are:

| Stage | Equation | Parameters |
|---|---|---|
| Match | A = match_gain x EMF | match_gain |
| Detector | V = detector_gain x Vt ln I0(A / (detector_n x Vt)), Vt = kT/q | detector_gain, detector_n, temperature_c |
| Envelope dynamics | rises with rise_ns, falls with fall_ns, at most fall_slew_v_us | rise_ns, fall_ns, fall_slew_v_us |
| Preamplifier | one pole on the input less the trip point | preamp_pole_ns |
| Trip point | offset_mv + step_mv x (TRIM - 31.5 - SEARCH / 2) | offset_mv, step_mv |
| Decision | sign of the pole's state plus a Gaussian sample, DOUT after decide_ns | noise_mv, decide_ns |
| Power | no decisions until wake_ns after PD falls | wake_ns |

| Parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| match_gain | 9.62 | 9.60 | 9.63 |
| detector_n | 3.45 | 2.92 | 4.69 |
| detector_gain | 2.95 | 2.28 | 4.83 |
| rise_ns | 67 | 90 | 45 |
| fall_ns | 90 | 117 | 68 |
| fall_slew_v_us | 100 | 0.067 | 100 |
| preamp_pole_ns | 122 | 144 | 101 |
| step_mv | 0.466 | 0.432 | 0.515 |
| noise_mv | 0.113 | 0.096 | 0.119 |
| wake_ns | 2881 | 4224 | 1892 |

The files `model/typical.params`, `model/slow_cold.params` and `model/fast_hot.params`
hold these values, written by the model bench in `signoff sim signoff/slicer.toml model`
runs of commit c0ea838 with every block extracted and the match tuned to the drawn
detector. The CI run fits the same values. Each detector level of the bench runs with Gear
at step limits of 5 and 10 ps, and its step is extrapolated to zero step; the bench's own
row model_convergence holds that within 2% of the same done at half those limits. The
law's two parameters are a fit over -60 to -40 dBm, where the detector is within 3% of
square law at every corner (its step grows 31.1 to 31.5 times over the 15 dB from -60 to
-45 dBm and 3.07 to 3.14 times over the next 5 dB), so the fit fixes little more than the
gain over the square of the slope factor, and the two carry no meaning one by one. At
slow_cold the -40 dBm fall is 3% slower than the -45 dBm one, and the fit limits the fall
to 0.067 V/us above a 7.9 mV knee. Outside -60 to -40 dBm the model extrapolates.

## Logic

trim_search is about 100 cells of sky130_fd_sc_hd. Through the stock OpenROAD flow it
routes with no violation in a block 64.9 um square, with a worst setup slack of 19.985 ns
and a worst hold slack of 0.081 ns over the ss_n40C_1v60 and ff_n40C_1v95 corners with a
5% derate. From the routed netlist it leaks 1.7 nA in power-down at typical.

## Layout

Every analog block is drawn. Each has zero DRC errors and an LVS match, and the macro is
signed off on their extracted netlists (capacitance only).

| Block | Size | Picture |
|---|---|---|
| envelope_detector | 74.25 x 90.05 um | ![envelope_detector](plots/layout_envelope_detector.png) |
| bias | 112.85 x 65.85 um | ![bias](plots/layout_bias.png) |
| preamp | 85.05 x 92.00 um | ![preamp](plots/layout_preamp.png) |
| gain_stage | 33.05 x 151.50 um | ![gain_stage](plots/layout_gain_stage.png) |
| trim_dac | 89.33 x 52.35 um | ![trim_dac](plots/layout_trim_dac.png) |
| sampler | 23.22 x 18.33 um | ![sampler](plots/layout_sampler.png) |
| latch | 25.74 x 22.75 um | ![latch](plots/layout_latch.png) |
| level_shifter (eleven placed) | 9.75 x 5.97 um | ![level_shifter](plots/layout_level_shifter.png) |

## Limits of the design

- Noise. The whole input-referred noise is 0.10 to 0.12 mV rms, most of it from the
  detector and replica. The latch's part rests on an S-curve of 150 decisions, about 16%
  scatter in its sigma.
- The trim search settles between trials for 500 ns, and the first stage's pole leaves
  1.7% of a trial's DAC move at the next decision at typical (3.1% at slow_cold), so a
  noiseless search can end one code off next to a large code step. The calibrated offset
  still meets the limit.
- Calibration runs only after a power-down, with the RF input idle.
- The blocks are drawn but not yet placed together. The wires between them are still
  estimates in every simulation (2 to 10 fF on each line between blocks).
- The match must be tuned to the macro's 66 fF input. Tuned to the schematic's input
  instead, -40 dBm gives about 35% less envelope.
- The flow times trim_search at 1.6 V and 1.95 V, both outside the supply range.
