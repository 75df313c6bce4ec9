# Design failures

Each entry is a failure met while building the design, with its cause and the fix. The
run that showed it is named where it matters.

## Circuits

- **The trip point remembered a 300 mV step for about 2 us.** In the step bench at
  typical, the second wake-up (calibrated against -7.6 mV, code 14) decided the -1 mV
  input wrong 2 us after a +300 mV step and right 1 us later. Under full steering the
  off side of the preamplifier falls to 0 V, the DAC units there drop into triode, and
  their changing Cgd kicks the shared VBN line by 15 to 19 mV. The line was held by a
  245 nA diode and recovered with a time constant of about 1 us, and with an unbalanced
  code that moved the differential DAC current by almost 1 mV at the input. Fix: the VBN
  diode now runs at 1 uA (72 copies of the unit, four VBP units feeding it), so the line
  is back within 0.1 mV of its value 2 us after the step. The step bench then passed at
  typical, slow_cold and fast_hot.
- **Mirror devices fell into other model bins.** A wide multi-finger device is binned on
  its total width, so a W=27, nf=18 diode carried 14.4 nA a finger where a single
  W=1.5 finger carried 12.4 nA. In the DAC, bits 2 to 5 were 17% low to 15% high, and the
  preamplifier tail gave 194 nA a finger instead of 248 nA. Fix: every mirrored device is
  a single-finger instance of the unit (repeated, or with the kit device's own mult).
- **The preamplifier gain was 7, not 11.** This PMOS reaches only about 17 /V of gm/Id in
  weak inversion, where the first hand numbers assumed about 27 /V. Fix: 250 kOhm loads, for a gain of
  about 8. The DAC unit was halved to keep the step near 0.5 mV, first as two unit
  devices in series and now as one device of W=1.5, L=12 with the same gate area.
- **The match resonated at 825 MHz.** The macro's input is about 38 fF (the coupling
  MIM's bottom plate, the gate and the bias resistor), which the first 363 fF shunt did
  not subtract. Fix: the benches' shunt is 325 fF, and -40 dBm now gives 61 mV peak at
  RF_IN in the receive bench at typical.
- **Kickback at fast_hot is 0.38 mV, not the 0.1 mV first estimated.** The input device that
  carries the whole tail at full steering goes into triode, so its Cgd grows to about
  half its gate capacitance and couples the 8 mV step on its drain onto the input. It
  meets the 1 mV limit on the schematic with a margin of 2.6; extraction will tell.
- **Power-down current was 155 nA at fast_hot.** The first signoff run measured
  155 nA from VDDA at ff, 70 C, 1.9 V against the 100 nA limit, while typical gave 2 nA.
  A block-by-block run put 73 nA in the sampler and 84 nA in the latch, whose logic was
  drawn at L=0.15. Every device there that can carry current from VDDA is now at L=0.5
  (the sampling switches, dummies and equaliser stay short). The same corner then gave
  0.42 nA.
- **The longer latch logic gave a 2.5 mV systematic offset.** DN and DP drove gates in
  different stack positions of the NOR SR latch and of the DECIDED gate, and their Miller
  load depended on the state the SR latch held. With L=0.5 that asymmetry grew to a
  2.47 mV raw offset with matched devices. Each StrongARM output now drives one identical
  inverter pair before the SR latch, and the raw offset with matched devices is 0.02 mV.

- **Input-referred noise is 0.200 mV rms, not 0.069 mV.** The first noise bench
  integrated to 1 GHz and missed the sampled nodes' kT/C, whose switch pole is near
  10 GHz. Swept to 1 THz with the detector and replica as the source, the noise bench at
  typical gives 0.200 mV (comparator 0.169 mV, detector 0.107 mV), against the 0.15 mV
  stretch row. The sampled nodes hold only the latch's input gates, about 5 fF, which is
  most of the comparator's part. Three attempts, each with the noise bench at typical
  and the kickback bench at fast_hot on a copy of the netlists:
  1. 40 fF of MIM from SP and from SN to VSS: noise 0.130 mV, kickback 2.88 mV.
  2. 20 fF there and 500 fF (in place of 250 fF) at each preamplifier output: noise
     0.129 mV, kickback 1.26 mV. With 1 pF outputs and 40 fF, 0.112 mV and 1.27 mV.
  3. Attempt 2 with half-width shorted dummies from each output to the opposite input,
     to cancel the pair's Cgd: kickback 1.27 mV, unchanged.
  The third run shows where the kick goes. Under full steering the input device that
  carries the tail sits in triode, and the equaliser's dump reaches its gate through
  the whole channel, not through the overlap that a neutralising dummy copies. A larger
  sampling capacitor therefore costs kickback in proportion, and the binding kickback row
  wins. The design keeps the first cut's sampled nodes, and the stretch row stays unmet
  at 0.200 mV on schematics. With the drawn blocks extracted, the wiring on SP and SN
  brings it to 0.151 mV (noise bench at typical in the clean-clone run), still just
  above the row. Keeping the input device out of triode (a cascode, or a clamp on the
  output swing) would be the next step.

- **A strong carrier held DOUT at 1 for 5 us after it ended.** When the carrier stops the
  follower turns off, and only its 200 nA sink discharged the 2 pF at the detector's
  output, at 0.1 V/us. In a run of the detector and bias alone at typical, a -20 dBm
  pulse took 5.7 us to come back within 0.5 mV. Fix: a sink of 48 units of 1.5/2, about
  1.2 uA. The same run then gave 0.73, 1.09 and 0.44 us at typical, slow_cold and
  fast_hot.
- **The 1.8 V follower was overstressed, even in power-down.** With VB at 0 V and the
  drain at VDDA 1.9 V, a carrier takes the gate-drain voltage past the 1.95 V range of
  the 1.8 V NMOS, and at -10 dBm it reaches -3.7 V. Fix: nfet_g5v0d10v5 10/2 for the
  follower, the replica and the VB copy. This costs about 1.9 dB of sensitivity and
  raises the pair's offset sigma from 1.3 to 2.2 mV.
- **The first drawn latch decided +-1 mV wrong at every corner.** Unequal couplings of
  about 0.1 fF onto the inputs of the DN and DP buffers (from LCLK and from the buffers'
  own outputs) outweighed a 1 mV input after the preamplifier. Fix: the buffer channel is
  mirrored, with shields either side; the two signs now decide in 6.10 and 6.08 ns at
  typical.
- **The detector's common mode was still 45 mV low when the search started.** VB came
  from a 250 nA diode over 1.44 MOhm, about 2 MOhm of source resistance into the two gate
  feeds, so it settled with a time constant near 6 us. In the startup bench at
  slow_cold the detector's common mode was 211 mV at the first search decision and 257 mV
  at the end of the run, so the search calibrated at another common mode than the data
  saw. INP and INN moved together within 0.05 uV. Fix: the VB branch runs at 1 uA into
  290 kOhm, and the same bench now prints a lag of 0.006 mV at slow_cold (0.0003 mV at
  typical).

- **Power-down current rose to 86 nA at fast_hot.** The first cut drew 0.43 nA from VDDA
  in power-down at fast_hot, and the tree with the drawn blocks drew 86 nA, extracted and
  on schematics alike. An operating point of the powerdown deck at fast_hot, printing each
  device's drain current, put 43.4 nA in each of the latch's two low-Vt input-pair dummies
  (pfet_01v8_lvt, W=2, L=0.5) and at most 0.11 nA in any other device. The dummies had
  gate and outer strip on VDDA and shared their inner strip with X1 or X2, which the
  resets hold at VSS whenever LCLK is low. In power-down each sat at Vgs=0 with 1.9 V
  across it, which at ff and 70 C is 21.7 nA per um of width for this device. Fix: the
  outer strip of each low-Vt dummy is on TL and the gate stays on VDDA. TL sits about
  34 mV above X1 in power-down, so the gate is 1.87 V above the source. The powerdown
  bench then gave 0.46, 0.22 and 0.19 nA at fast_hot, typical and slow_cold with the drawn
  blocks extracted. Shorting each dummy to X1 or X2 was tried first. Magic then gave the
  dummy on X1 twice its share of the shared strip, so the extracted X1 carried 0.29 um^2
  more junction than X2, and the latch's own bench decided -1 mV as 1. We therefore avoid
  devices whose source and drain are the same net.
- **The latch's own noise is about 4 mV rms at its input.** The noise bench's .noise runs
  with the comparator in track, so its 0.151 mV left the regenerating latch out. An
  S-curve of the latch alone, with its channel and reset noise injected in transient,
  gives 3.56 mV rms at SP - SN at typical, 0.44 mV at the comparator input through the
  preamplifier's gain of 8.2. The latch integrates for about 1.4 ns (LCLK to the NMOS
  pair's threshold, input_noise bench) on X and D nodes of a few femtofarads, so the kT/C
  of its reset switches (1.37 mV on X, 0.82 mV on D) and the channel noise of its small
  devices each refer back to 2 to 3 mV. Fix: a second
  resistively loaded PMOS stage (gain_stage) between the first stage and the sampler, with
  a gain of 8.3, 9.6 and 6.7 at typical, slow_cold and fast_hot on its own extracted
  layout, for 2 uA more. The latch's part now reaches the input divided by about 64
  instead of 8, so the same 3.56 mV is about 0.055 mV there at typical. The stage also
  isolates the sampler from the detector: extracted kickback fell from 0.085, 0.057 and
  0.509 mV to 0.020, 0.012 and 0.101 mV, and the noise row's .noise figure from 0.151 to
  0.098 mV at typical (`signoff sim signoff/slicer.toml kickback -j 3` and `... noise
  --corner typical` on commit ad88c9c). A latch sized for noise was not tried, because 40 fF
  more on SP and SN had already cost 2.88 mV of kickback at fast_hot.

- **Held by the sampler, the latch decided +1 mV as 0 at fast_hot.** Its own bench held
  SP and SN on 20 fF, and every corner decided +-1 mV right there. Driven through the
  extracted sampler from 10 kOhm sources at 0.43 V, the first stage's output common mode,
  the trip point at fast_hot lay between +1.0 and +1.5 mV at SP - SN, so a held +0.99 mV
  decided 0 (`signoff sim signoff/latch.toml latch_decide`, commit 5064a21). Since the
  second stage the sampler sits at about 0.49 V behind 500 kOhm, and the bench's sources
  were still the first stage's. Fix: the bench drives the sampler at 0.49 V through
  500 kOhm with 15 fF, as the sampler's own bench does, and swaps its sources at 1.7 us,
  away from the clock's edges. The latch then decides +-1 mV right at every corner, in
  6.74, 11.33 and 5.16 ns at typical, slow_cold and fast_hot (`signoff run
  signoff/latch.toml`, commit e73e205).

- **The benches' match was tuned to a 38 fF input, and the drawn detector has 66 fF.**
  The coupling MIM's bottom plate and the wiring on GP and GN add about 18 fF to what the
  schematic showed (48 fF by an AC run at 868 MHz; the first estimate was 38 fF). With the
  old 325 fF shunt the drawn detector gave 5.6, 6.1 and 4.7 mV at -40 dBm at typical,
  slow_cold and fast_hot, against 8.7, 9.7 and 7.3 mV with the match tuned to it. Fix: every
  bench's shunt is 297 fF, 363 fF less the drawn input at typical (`signoff run
  signoff/envelope_detector.toml`, whose bench trims its own shunt from an AC run).
- **-40 dBm gives about 9 mV of envelope, not the 15 mV first estimated.** The first
  estimate took the follower in deep weak inversion with n = 1.4. The drawn detector gives
  8.7, 9.7 and 7.3 mV at typical, slow_cold and fast_hot through a tuned match, so a
  -40 dBm pulse clears the 1 mV threshold about eight times, not ten. The cause was not
  studied further. The detector's own row asks for 4 mV, twice what a 1 mV threshold and
  1 mV of residual offset need, and the receive row still decides every -40 dBm pulse.

## Layout

- **A layout script painted over an old layout.** Magic's `load NAME -force` read the
  `.mag` that an earlier run had saved, so after a pitch change the trim DAC showed 3311
  DRC errors. Fix: the scripts delete any old `.mag` before loading and never save one.
- **Units too far from a substrate tap.** The first trim DAC array had taps only around
  its edge, so middle units sat 23 um from one, against the 15 um of LU.2. Fix: a tie
  strip runs under every column's VSS strip (the column pitch went from 13.4 to 14.4 um).
  The preamplifier's 44 um tail row broke LU.3 the same way and now has a tap strip along
  it.

- **Latch-up and enclosure errors in the first bias.** Its long rows had taps only at
  their ends, so their middles were over 15 um from one (59 LU.2 and 9 LU.3 errors in
  Magic's full rules). The gate pickups had only 0.03 um of metal1 beyond the contact
  (440 met1.5) and the resistor heads could not enclose a via (16 via.5a). Fix: an li tap
  strip under each long row joined to the end taps, and 0.06 um of enclosure with a
  metal1 pad at each via.
- **Metal1 beside a drain strip in the first level shifter.** Each drain strip met its
  vertical through a piece in the middle of the strip, so below it the vertical ran
  0.075 um from the strip (18 met1.2 errors, flagged on the same net too). Fix: each
  drain leaves at the strip's end on the channel side, and the verticals are as wide as
  their via pads.

## Benches and measurements

- The control language took `let got = bit > vh` as a redirection to a file named `vh`,
  so every decision read as the raw voltage. The benches now compare with `gt`, `lt`,
  `ge` and `ne`. Found by the receive measurement's stand-in case.
- A failed `meas` kept the sentinel -1, but a real low DOUT sample can be -1e-12 V, so the
  check fired on a good sample. The sentinel is now -1e30.
- In the step bench the +1 mV input returned to the offset level exactly at the second
  checked edge, so that decision raced the input. The small step is now held 4 us.
  Found by the step measurement's stand-in case.
- The startup bench found a false 14 us settling time at fast_hot from trapezoidal
  ringing in the sensed current. It integrates with Gear.
- The detector steps came out 17% low where ngspice's own step control was too coarse
  inside the carrier pulse. The detector deck then set trtol=0.3, which agreed within 2%
  with an 8 ps fixed-step reference at the levels compared. Near a 1 mV step it did not
  (the model bench's detector runs, below).
- The gate-level trim_search view misses clock edges at reltol=1e-3 with a 2 ns step, so
  READY never rises. Every signoff run uses reltol=1e-4, which the generated netlist's
  header states.
- A save list stopped `.noise` with "no data saved". The noise deck saves everything.
- A broken stand-in circuit still converged: ngspice solved both a voltage-source loop
  and a floating current source without error. The no-operating-point cases of the block
  benches now use a current that is not a number.
- A `source`d control file needs its own title line and `.control` block, or its lines
  are read as netlist. The overstress checks are inline in the deck for that reason.
- `max()` in the control language is not the maximum of a vector. The decks use `vecmax`
  and `vecmin`.
- Noise steps of 50 ps from `trrandom` that fell on the clock's breakpoints stopped the
  transient with "tran simulation(s) aborted" and no reason. The latch noise bench starts
  its steps 13 ps off the grid.
- `option interp` thins only the raw file, and the vectors in memory keep every time
  point, so reading a sample by index took the wrong one. The latch noise bench uses
  `linearize`.
- `sqrt(abs(x))` in a B source stopped the transient when x reached 0. 1 nS is added under
  the root.
- The latch's metastable operating point fell into a decided state at slow_cold. 1 Ohm
  ties between DN and DP and between X1 and X2 hold it for the operating point and are
  opened for the transient.
- The overstress deck passed with the follower's gate node missing. `compose` leaves out
  a value that failed, so the worst share was taken over the 12 that remained, and a
  share above 1 was only printed. The deck now counts the 17 shares, stops on any share
  above 1, on a short transient or on a carrier that never reaches RF_IN, and clears the
  first run's results before the power-down run. Found by the overstress measurement's
  stand-in cases.
- The receive and step benches took about twice as long as their time steps needed. The
  trim search's RTL enters through XSPICE A devices, and ngspice then cuts trtol from 7
  to 1 for the whole circuit. The step bench sets `xtrtol` back to 7. The receive and
  recovery benches stop just before each carrier and resume with trtol 3 inside it and
  7 outside, because the detector alone gave its -40 dBm step 1.7%, 4% and 12% below the
  trtol 0.3 figure at trtol 1, 3 and 7.
- Each offset trial ran `reset` after `alterparam`, which re-reads the whole netlist and
  took more than half of the trial. The trials now alter the sources' values, with the
  same trim codes and trip points on the first two mismatch samples.
- The kickback bench limited its step to 0.5 ns for 15 us. With 2 ns the clock edges
  are still breakpoints, the peak moved by 0.2% at typical and 0.4% at fast_hot, and
  the run took 45% of the time.
- The logic suite's case of the RTL view without its vvp image hung ngspice: after vvp's
  failed open, both threads of the ivlng bridge waited on each other. A clean-clone run
  stood still there for 20 minutes with the rest finished, which is how a whole CI run
  could pass its time limit. That one run is now stopped after 120 s and still needs
  vvp's message to pass.
- The model bench's wake-up time looked only for the preamplifier's output common mode
  rising into its 2% band, and stopped on a stand-in whose common mode falls into it.
  The deck now takes the last time VBN or the common mode leaves the band, from either
  side. Found by the model bench's stand-in case.
- The model's 1 mV search first let the envelope fall for only 2 us between trials. After
  a strong trial the sink-limited fall had not finished, the next step read negative,
  and the search ended at -30 dBm. The model testbench now idles for 20 us.
- The model's DOUT went high in power-down for the rest of the clock when PD rose within
  the 20 ns decision time of a rising edge that decided 1, because the decision was
  already scheduled. The decision now lands only if PD is still low, as in the latch.
  Found by a case of the logic bench around the model.
- The logic bench around the model first checked exact codes with the model's noise on,
  and 45 of 60 seeds missed a code. The noise is a fifth of a step at typical, so no
  offset lies 3 sigma from both boundaries of its code, and the preamplifier pole leaves
  1.7% of each trial step at the next decision (0.12 mV after the 16-code step), which
  cuts the margin next to codes 16 and 48 to about 1.1 sigma. Exact codes are now checked
  with the model's noise set to zero, and the same cases run again with it, where a
  neighbouring code is accepted only if its boundary lies within 3 sigma of the offset.
- The active bench took 11 CPU minutes at typical, almost all of it on the clock edges.
  The deck of commit 77bf002, run in signoff's run folder at typical with only its
  control block changed, took about 270 accepted time points a period, four fifths of
  them within 20 ns of an edge, with 4.5 Newton iterations each, and spent three
  quarters of its time loading the devices. A 100 ns maximum step moved the figure from
  9.64 to 10.12 uA, so the 20 ns print step stays. The bench now solves with KLU (the
  same 9.63687 uA as the Sparse solver), runs the wake-up up to READY at trtol 14 and
  averages four periods at trtol 7 from the second rising edge after READY. At trtol 24
  and 30 the gate-level logic lost count and READY rose at 16 us with code 0, so the
  deck also fails on a READY earlier than 28 us after PD is released. ngspice applies a
  new xtrtol at a resume only in a circuit with an XSPICE A device (`option trtol` after
  `tran` is not applied at all), so the deck carries an unused digital inverter.
- `meas avg` does not interpolate at the ends of its window. Periods of the active bench
  that began and ended between time points in the quiet part of the clock, which are
  20 ns apart, read up to 0.4% apart. The bench now integrates the supply currents with
  `meas integ`, which interpolates, over periods that begin on a rising edge. Twelve
  periods from the first rising edge after READY then read 9.6358 to 9.6433 uA, except
  the first, which read 0.05% lower.
- The receive bench spends four fifths of its CPU time inside the carrier. The deck of
  commit 77bf002 with a `rusage` after each segment took 75 s up to the carrier, 382 s
  for its 3.3 us at trtol 3 and 13 s after it, at typical. The carrier takes about
  110,000 time points, 40 a carrier cycle, and the detector alone behind the match takes
  as many, so the RF path sets the step and the rest of the macro is solved at each
  point. On the detector alone the -40 dBm step read 8.53 mV at trtol 0.3 and 8.45 mV at
  trtol 3. Gear took 40% more points for 7.56 mV, trtol 7 saved a fifth of the points
  for 7.63 mV, and KLU, which saves a quarter in the active bench, gave no gain (467 s
  for the whole bench against 454 s with Sparse, side by side). The receive bench is
  unchanged.

- The latch noise bench held SP and SN on 20 fF, about three times what the extracted
  sampler and its wires put there. The sampler now holds them, with the comparator's wire
  estimates, and the latch read 3.86 mV at typical against 3.56 mV before, within the
  S-curve's scatter.
- With the comparator and detector in the same circuit as the latch's S-curve, the
  transient took 131 s for 18 decisions at typical, against 25 s without them. ngspice's
  `.if`, which could have dropped them after .noise, stopped on undefined kit parameters,
  so the input noise bench is two ngspice runs.
- From 25 kOhm sources the S-curve's levels settled only to within 0.4 mV at slow_cold in
  the 4.3 ns that the switches are closed. The sources are now 10 kOhm, and the bench
  checks every level at SP - SN.
- The first input noise runs changed the level 1 ns after CLK fell, the same instant as
  the reset noise draws, and the transient stopped with a time step too small. The level
  now changes 0.5 ns later.
- Levels 2 mV apart left only two levels inside the S-curve at slow_cold. The grid now
  widens from 0.93 mV next to zero to 2.5 mV at the ends.
- `compose` read the values "-12m -8.5m" as their difference, so a written list of
  negative levels came out one short. The latch noise grid is computed instead.

- The level shifter's stand-in delays read 6 ps short. The stand-in's output step was
  10 mV wide with a 20 ps step limit, so one time step jumped across it and `.meas` put
  the crossing halfway. The measurement now limits the step to 5 ps and the stand-in's
  step is 0.4 V wide.
- The detector's envelope depends on the time step. With trtol 0.3 and the default reltol
  it read 9% high (9.22 against 8.46 mV at typical, schematic), and Gear without a step
  limit read 25% low. Gear at 10 ps and the trapezoidal rule at 4 ps, with reltol 1e-4,
  agree within 0.1%, and the detector's own bench uses the first. The macro's benches
  keep ngspice's own step control (trtol 3 inside the receive bench's carrier), so their
  envelope can read high by as much; it has not been measured in the receive bench.
- **The model bench's detector runs were not converged in the time step, and the model
  missed the transistors by more than 1 dB at fast_hot.** The bench ran the detector at
  trtol 0.3 with no step limit, and fitted the model and found the transistors' 1 mV level
  from the same runs, so both carried the same error and model_agreement printed +0.02 dB.
  Runs of the bench's detector deck at fast_hot and -49.7 dBm, on the macro's extracted
  netlists, one ngspice run each:
  - At trtol 0.3 the step drifted upward through the 2.5 us carrier: 0.863, 0.943 and
    1.000 mV read 0.3 to 0.5, 0.7 to 0.9 and 2.1 to 2.5 us into it. At trtol 0.1 and 0.03
    it still drifted, to 0.927 and 0.876 mV.
  - With Gear at fixed step limits of 5, 2.5 and 1.25 ps it read 0.768, 0.751 and
    0.743 mV (0.6 to 0.8 us into a 0.8 us pulse): first order in the step, which
    extrapolates to 0.734 mV from either pair. The trapezoidal rule at 2.5 ps read 0.757 mV.
  - The DC of the follower's gate, held by 500 kOhm from VB, moves with the error: 0.35 to
    0.5 us into the carrier it had moved 0.28 mV at trtol 0.3, 0.12 mV at 10 ps
    (trapezoidal), 0.08 mV at 10 ps and 0.04 mV at 5 ps (Gear).
  Fix: every detector run of the bench (fit levels, bracket and bisection) runs with Gear
  at 5 and at 10 ps, and the step is extrapolated to zero step. The pulse is 0.75 us (651
  whole carrier cycles, so that the cancelling copy ends it) after a 0.1 us baseline, and
  only the -45 and -40 dBm runs go on 0.5 us after it. An own row, model_convergence,
  repeats the extrapolation at half those limits (2.5 and 5 ps) at the low end of the first
  bracket and holds the two within 2%.
  - The first step of the fix (commit cf2b246) found the transistors' level the new way and
    left the fit on the old runs. There `signoff sim signoff/slicer.toml model --corner
    fast_hot` missed model_agreement at -1.35 dB (model -49.72 dBm, transistors
    -48.37 dBm) and met model_convergence at +0.19%. A first try of that run ran past the
    bench's 30 minutes while the next commit's three corners ran beside it.
  - On commit c0ea838 (`signoff sim signoff/slicer.toml model`, each corner) the bench gave
    model_agreement +0.0007, +0.0013 and -0.0005 dB and model_convergence +0.22, +0.24 and
    +0.20% at typical, slow_cold and fast_hot. The transistors' 1 mV levels are -49.46,
    -50.18 and -48.37 dBm, about 1 dB above the old runs' -50.6, -51.2 and -49.7 dBm.
  - Converged, the detector is within 3% of square law from -60 to -40 dBm at every
    corner. The old runs, 37%, 35% and 10% high at -60, -45 and -40 dBm at fast_hot, had
    bent it. The fit's slope factor moved from between 0.9 and 1.1 to between 2.9 and 4.7,
    and the gain with it, since near square law only the gain over the slope factor
    squared is fixed.
  - At slow_cold the -40 dBm fall is 3% longer than the -45 dBm one, just over the bench's
    2% margin, so the fit now limits the model's fall to 0.067 V/us above a 7.9 mV knee.
    Only envelopes above about -41 dBm reach it, and no row judges the model there.
  - The detector runs cost about twice the CPU time of the old ones. On a lightly loaded
    machine a 0.85 us run took about 185 s at 5 ps, 100 s at 10 ps and 365 s at 2.5 ps,
    against 195 to 240 s for a 4.5 us run at trtol 0.3, so a corner needs about 2000 CPU
    seconds of detector runs where it needed about 1050 (runs of cf2b246 at fast_hot).
  - A clean-clone CI run of 821656f was stopped 30 minutes in. Beside the receive bench the
    5 ps fit runs took up to 19 minutes, against 20 for one ngspice run, and the bench's
    30 minutes left no room for its bracket. A run may now take 50 minutes and the bench
    60. The next clean-clone run, of f1c9232, passed in 41.7 minutes (28.7 and 31.0
    before), with the model bench about 29 minutes a corner.

- The stock flow timed out in a clean-clone CI run of 2f65a4f. With every block extracted
  the sign-off keeps all eight cores busy, and the flow, started at nice 10, ran past its
  900 s limit in detailed routing. It now runs at normal priority (4.9 minutes in the run
  of a325719).
- With the detector and bias drawn, CI took 31.8 minutes on a clean clone of 6239bd6.
  Every finger of those blocks is its own device in the extracted netlists, and the model
  bench, which signoff starts about 11 minutes in, ran its six detector runs a corner one
  after another at low priority (19 minutes). It now runs the fit levels side by side,
  then the two ends of a 0.5 dB bracket side by side, at normal priority (15 minutes in the
  run of a325719, 28.7 minutes in all). That run used 218 CPU minutes, so the limit is
  now the machine's cores, not the order of the benches. A run of ffcf683, with the same
  code, took 31.0 minutes and 233 CPU minutes, so the time is not yet met reliably and is
  on the pending list. Fewer, wider sink and diode units in the detector and bias would cut
  the device count; they have not been tried, because they move the mirror ratios.

- Two tests held values of the old design and failed in the CI run of 6239bd6: the model
  bench's stand-in detector loaded RF_IN with the schematic's 38 fF, so the retuned match
  missed its known RF_IN amplitude, and a test of the trim search's bench looked for the
  top sweep point's input by its old value (14.664 mV). The stand-in now has the drawn
  66 fF, and the test takes the top sweep point at any input.

## Planted faults

- No circuit slip has yet been found that the model row catches. The model takes its
  detector law from three levels (-60, -45 and -40 dBm) and its two parameters follow
  most slips, and signoff counts a model bench that stops as no catch. Each attempt ran
  `signoff sim signoff/slicer.toml model --corner typical` on a copy with one slip in
  the detector's schematic:
  1. The detector's sink at 4 of its 48 units (a dropped digit). The fit reported the
     rise time moving from 88 to 302 ns and the fall from 119 to 412 ns, and the model
     still agreed within 0.37 dB.
  2. The coupling MIM at 2.22 um in place of 22.2 um (10 fF). The steps fell to 0.0021,
     0.092 and 0.28 mV and grew faster than square law at the bottom, and the fit's
     slope factor ran to the end of its range, which stops the bench.
  3. The follower's W and L swapped (W=2, L=10). The steps fell about 14 times and the
     slope factor again ran to the end of its range.
  4. The sink at 1 unit (the multiplier left at its default). The -60 dBm step came out
     negative and the bench stopped.
  Seven more slips were run the same way on commit 77bf002, each on a copy:
  5. The sink at 480 units (an extra digit). The steps fell about three times and the
     compared level came to -45.3 dBm, within 2 dB of a fit level, which stops the bench.
  6. The follower at W=1 in place of W=10. The steps grew exactly as square law (31.5
     and 3.16 times between the levels), the slope factor ran to the end of its range
     and the bench stopped.
  7. The filter MIM at 2.22 um a side (10 fF). The fit followed, with the rise at 41 ns
     in place of 88 ns, and the model agreed within 0.011 dB.
  8. The gate bias resistors at L=2.5 in place of L=250. Square law again, and the slope
     factor at the end of its range.
  9. The sink at 2 and at 3 units. Both stopped on the slope factor, and at 2 units the
     fall after the -45 dBm pulse was not over within the run.
  10. The filter MIM at 222 um long (10 pF). The rise moved from 88 to 458 ns and the fall
     from 119 to 502 ns, and the model agreed within 0.006 dB.
  11. Attempt 2 again with the bench allowed to end its fit at the square-law end of the
     slope factor's range. The fit's worst residual at its own levels was 1.76, 0.01 and
     0.05 dB at typical, slow_cold and fast_hot, and the model agreed within 0.23, 0.19
     and 0.84 dB. The 1.76 dB at typical comes from a 2 uV step at -60 dBm, which is
     below what the transient resolves, so no row was built on it.
  The model is refitted at every corner from the same detector runs that it is compared
  with, and its law spans square law at small amplitudes to linear growth at large ones.
  Every slip that left the detector working moved the model's figures (rise, fall, slope
  factor, gain) and the model followed it. The others stopped the bench, which signoff
  does not count as a catch. A slip that the model row can catch has not been found, and
  the item stays on the pending list.
- The second preamplifier stage leaves the sampler's planted layout fault uncaught. With
  the sampler's bench driven as that stage drives it (500 kOhm with 15 fF), the unmirrored
  stub moves the held difference to -0.46 to -0.56 mV, against -0.06 to -0.10 mV without
  it, inside the row's 0.8 mV. Behind a gain of about 64 that is under 10 uV at the
  comparator input, so the slip no longer harms the macro. It stays listed as a miss.
- The first slow_cold parameter file of the model came from a run of the model bench
  outside signoff, where ngspice read the kit's models without the HSPICE compatibility
  mode that signoff's `.spiceinit` sets (`ngbehavior=hsa`). The detector's -40 dBm step
  read 8.8 mV there and 9.7 mV in the sign-off run, and RF_IN 55.6 mV against 58.6 mV.
  The committed parameter files now come from the CI run, and the model records were
  made again with them.
