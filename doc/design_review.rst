Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second
reading of the plan and the specification added cases 9 to 12. The table keeps each
failing case, how serious it was, what was changed, and the test or run that covers it
now. Where the cover is not built yet, the item is on the pending list in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 300 mV at the input the preamplifier is fully steered. The equaliser sets both
       sampled nodes to about 0.36 V, and when the switches close each output steps by
       about 50 mV. Through 4 fF of Cgd that puts 3 to 5 mV on each 100 kOhm node every
       cycle, against the 1 mV kickback limit. A 1 mV input shows only 0.04 mV.
     - serious
     - The equaliser opens before the switches close, 250 fF of MIM at each preamplifier
       output, and 1 pF at each comparator input.
     - The kickback bench at +300 mV, -300 mV and +1 mV, peak over whole periods
       including the falling edge, with the step on OUTP and OUTN printed. The run with
       the equaliser held off is a copy of the netlist outside the product, run once at
       typical (0.022 mV against 0.041 mV with it on, because with a steady input the
       equaliser's own charge dump is the main kick).
   * - 2
     - Steering a high bit into OUTN lowered the threshold with each code step, so adding
       THR = 2 put the trip point 1 mV below the null and an idle input decided 1.
     - serious
     - A high bit sinks from OUTP, so a higher code needs a higher input for a 1.
     - The trim_search testbench case with THR = 2, whose ramp must cross between +0.75
       and +1.25 mV. The idle slots of the receive bench (THR = 2).
   * - 3
     - With VDDA at 1.9 V and VCCD at 1.7 V, a plain VDDA gate driven from VCCD leaks
       0.1 to 0.3 uA, against the 100 nA power-down limit.
     - serious
     - Every crossing goes through a level shifter with no static path, and the clock is
       gated on the logic side so the VDDA side sees no edge in power-down. The slow and
       fast corners put VCCD at the other end of its range.
     - The powerdown bench at VCCD 1.7 V and 1.9 V at every corner. The receive bench at
       slow_cold and fast_hot crosses both ways.
   * - 4
     - A constant half unit in the DAC is absorbed by the search, which always ends with
       the trip point in (0, 1 LSB]. At 70 C mean plus 3 sigma is 0.78 mV before DNL.
     - moderate
     - One more unit sinks from OUTN while SEARCH is high. Dropping SEARCH after the
       search moves the trip point by exactly half a step.
     - The offset bench (offset_cal_mv, mean and 3 sigma). The trim_search testbench
       checks the residual over a spread of offsets. The offset bench with mismatch off
       and a known input offset from 0 to 0.6 mV in 0.1 mV steps, run once outside CI at
       typical on the current tree, left residuals between -0.19 and +0.20 mV (see the
       crossings record).
   * - 5
     - A NAND SR latch reads the reset-low StrongARM outputs as set and reset at once,
       so DOUT is 1 through the track phase and in power-down.
     - moderate
     - A NOR SR latch, with DOUT_A forced low in power-down.
     - The receive and step benches read DOUT half a period after each edge. The
       powerdown bench prints DOUT.
   * - 6
     - THR added to a code of 62 wrapped to 0, a threshold 16 mV low.
     - moderate
     - The sum saturates at 63, and the search holds at 0 and 63.
     - The trim_search testbench cases at +15 mV and +17 mV with THR = 3, expecting 63.
       The logic bench around the model at +15 and +17 mV with THR = 3, and at -17 and
       +17 mV with THR = 0 (logic.failures).
   * - 7
     - The first plan loaded RF_IN with 5 kOhm, halving the loaded Q, and typed the
       detector law from the square law. A model from those numbers misses by 6 dB.
     - moderate
     - The bench's match is lossless with Q set by the source, and the model takes the
       match gain and the detector law from block runs at each corner.
     - The receive bench prints the RF_IN amplitude at -40 dBm. The model bench prints
       the transistors' RF_IN amplitude at -40 dBm (rfin_40dbm_mv) beside
       rf_1mv_error_db, from its own runs at -60, -45 and -40 dBm.
   * - 8
     - The receive bench carries about 2,600 carrier cycles. A global tmax over the whole
       run would take hours, and a planted fault caught only by receive costs 20 minutes.
     - moderate
     - The carrier is gated, so fine steps are taken only inside the pulse. Gate-level
       benches carry no carrier. Planted circuit faults aim at step, kickback and model.
     - The CPU time of each check in the whole run's report.
   * - 9
     - Step and kickback are signed off on schematics, and no check covers the layout. A
       1 fF coupling from a latch output to a comparator input moves the source node by
       about 1.6 mV.
     - serious
     - The preamplifier, trim DAC, sampler and latch are drawn, each with a
       configuration of kind analog (DRC, LVS, extraction and one row on the block), and
       the macro's configuration simulates their extracted netlists.
     - The step and kickback rows in the whole sign-off run, on the extracted blocks at
       every corner. The planted layout faults of the sampler (a mirror stub left out,
       caught by its hold error) and the latch (dummy gates on X1 and X2, caught by
       LVS).
   * - 10
     - No bench made the wake-up search trim a real offset. If the DAC gate line is still
       charging when the search runs, the trip point ends several mV off later.
     - serious
     - The VBN branch of the bias is sized to settle the whole gate line well inside the
       settle count.
     - The step bench holds +7.6 mV between the sources from power-down release and
       steps about that level right after the search and again 24 us later. The first
       version of this bench found a real fault of this kind (the VBN line kicked by the
       DAC, see the design failures), and the stronger VBN branch fixed it. Negative
       offsets are trimmed in the offset bench's samples, not in a wake-up.
   * - 11
     - The receiver calibrates only after a power-down. A code found at 0 C with a
       +7.6 mV offset is about 2 mV off at 70 C, because the step follows n kT/q.
     - moderate
     - PD must be pulsed, with the RF input idle, before the temperature moves 10 C from
       the last calibration. The datasheet states this.
     - The drift bench, run outside CI at slow_cold: the code found at 0 C against
       +7.6 mV (50) leaves 0.005 mV at 0 C and 0.28 mV at 10 C (see the crossings
       record).
   * - 12
     - Raising READY with the last search decision let a consumer on rising edges take
       that decision as the first data bit.
     - moderate
     - READY rises one clock later, on the falling edge after the first decision made
       with SEARCH low and the final code.
     - The trim_search testbench checks the READY edge. The receive bench judges DOUT
       from the first rising edge with READY high. The logic bench around the model
       checks on every wake-up that exactly one data decision precedes the first rising
       edge with READY high.
   * - 13
     - The noise figure missed the sampled nodes' kT/C. The bench integrated to 1 GHz,
       but the sampling switch into the latch's few femtofarads has its pole near
       10 GHz. The comparator alone then reads 0.169 mV rms at the input, not 0.069 mV,
       and the detector and replica add their own noise on top.
     - serious for the figure (a stretch row)
     - The noise bench sweeps to 1 THz and prints where the spectrum has fallen 40 dB
       below its level at 1 MHz. The detector and replica, biased and with RF_IN on the
       idle match, are the source, and the comparator's and the detector's parts are
       printed apart. Three attempts to reach 0.15 mV are recorded in the design
       failures; each one broke the binding kickback row, so the stretch row stays
       unmet.
     - The noise bench (input_mv_rms, comparator_mv_rms, detector_mv_rms, and the 40 dB
       points). A known-answer case: a switch into 15 fF must give kT/C within 10%.
       A bare resistor, flat to 1 THz, must fail.
   * - 14
     - The offset bench left out the detector pair, whose mismatch adds about 1.6 mV of
       sigma at the comparator input.
     - moderate
     - The offset bench takes the detector and replica as its source, with the test
       offset in series. It prints the trim code of each sample, so a search that
       saturates at 0 or 63 shows.
     - The offset bench (30 samples at typical in CI). 30 samples each at slow_cold and
       fast_hot, and 10 at each cold crossing, are in the crossings record. No sample
       saturated the search.
   * - 15
     - A stray copy of the trim DAC schematic named ``--help`` stood at the root, because
       the generator took its first argument as the output path.
     - minor
     - The file is gone, and the generator refuses any option.
     - tests/generated.sh runs the generator with ``--help`` and checks that it fails
       and writes nothing.
   * - 16
     - CI took 29 min 45 s on a clean clone, with the active bench running last and
       alone for 12 minutes. Extraction, the drawn blocks' configurations and the faults
       must fit as well.
     - moderate
     - Benches are listed longest first. Each offset trial reads the first decision
       after its operating point (2.6 times faster, same trip points). The planted
       circuit fault aims at the kickback row.
     - The whole run's report gives each check's seconds. The benches were then
       shortened without dropping a check (kickback 15.2 us, power-down 12 us, step one
       wake-up in 79.5 us, offset trials of 26 short transients, 20 ns print steps), the
       recovery case moved to its own bench outside CI, and the comparator phase decks
       dropped their 0.1 ns print step. A clean-clone run then took 62.5 minutes (279 CPU
       minutes, beside two to four other simulations): the receive bench needs about
       50 minutes a corner there, most of it on the 3 us carrier, which the whole macro
       must follow at every step. Three causes were then found and removed. The logic
       suite's missing-image case could deadlock ngspice's ivlng bridge and hold the
       whole run (it is stopped after 120 s). The logic's A devices cut trtol to 1 for
       the whole circuit (step bench at 7, receive bench at 3 inside the carrier and 7
       outside). Each offset trial re-read the netlist (the trials now alter sources).
       The kickback bench's step limit went from 0.5 to 2 ns and the DAC's units became
       one device each (230 to 122 transistors). A clean-clone run of commit 1d59007
       with nothing beside it then took 25.0 minutes (127 CPU minutes): receive 16
       minutes a corner, step 5 to 6, active 11, kickback 1, each offset sample about 1.
       The model, logic and flow benches then added about 26 CPU minutes, and the first
       clean-clone run with them took 29.6 minutes, with the active bench started 15
       minutes in and last to end. The suites, the drawn blocks' configurations, the flow
       (now on one core) and the model bench's simulations run at low priority, so the
       macro's long benches keep their cores. A clean-clone run of commit 4f0e59d then
       took 25.4 minutes (153 CPU minutes), with the active bench started 11.5 minutes
       in. The active bench then moved to KLU, trtol 14 up to READY and four periods
       after it. ``signoff sim signoff/slicer.toml active --corner typical`` on commit
       94fbb70 took 298 CPU seconds and read 9.6359 uA, where the deck of commit 77bf002
       run beside it took 568 s and read 9.6369 uA.
   * - 17
     - When a carrier stops, the follower turns off and only its 200 nA sink discharges
       about 2 pF, at 0.1 V/us. A -21 dBm pulse kept DOUT at 1 for 5 us after it ended.
     - serious
     - A sink of about 1.2 uA (48 units of 1.5/2). The detector alone is back within
       0.5 mV of idle 0.73, 1.09 and 0.44 us after a -20 dBm pulse at typical,
       slow_cold and fast_hot.
     - The recovery bench: the receive bench's wake-up and -40 dBm pulse, then a 3 us
       pulse at -20 dBm, after which every decision from 2 us on must be 0. Both
       carriers are solved with the whole macro at every step, which takes about 45 CPU
       minutes a corner, so it runs outside CI (see the crossings record). It gave 0
       errors at all three corners on commit 1d59007. The same bench with the strong
       pulse at -10 dBm decided right again 3, 4 and 2 us after the carrier at typical,
       slow_cold and fast_hot.
   * - 18
     - At -10 dBm the Q 10 match gives about 2 V peak at RF_IN, which takes the 1.8 V
       follower's gate-drain voltage to -3.1 V active and -3.8 V in power-down.
     - serious
     - Thick-oxide follower, replica and VB copy (nfet_g5v0d10v5 10/2). The absolute
       maximum RF input is -10 dBm, where the worst device is the 1.8 V sink at 0.82 of
       its rating. The cost is about 1.9 dB of sensitivity.
     - The overstress deck at -10 dBm and VDDA 1.9 V, active and in power-down, run
       outside CI at typical and fast_hot. It stops on any share above 1, and its
       stand-in cases in tests/measure.sh show that.
   * - 19
     - In the drawn DAC each bit net carries 33 to 68 fF of wiring, and that load moves
       to whichever output the bit's switch selects, so at code 63 OUTP carries about
       300 fF more than OUTN.
     - minor
     - None. Every bit has the same track and bus length, and each unit is one device
       with no inner node.
     - The kickback and step benches on the extracted blocks.
   * - 20
     - The noise figure leaves out the latch's own noise, because .noise runs with the
       comparator in track and the devices are silent in transient.
     - serious for the noise figure (a stretch row)
     - The input_noise bench in CI: the comparator's .noise in track, and an S-curve of
       the latch, held by the sampler as in the macro, with channel noise of
       gamma 4kT (gm + gds) and the reset switches' kT/C injected in transient, referred
       through the gain that the bench measures. Its rows (0.15 mV at typical, 0.20 mV at
       slow_cold and fast_hot) are pending. No design change yet.
     - The input_noise bench at three corners (0.51, 0.36 and 0.57 mV, of which the
       latch gives 0.48, 0.33 and 0.54 mV), its stand-in cases run through the bench's
       command, the latch deck's stand-in cases, and a deck in which the same injection
       into a conductance on 10 fF gives kT/C.
   * - 21
     - The DAC's units (W=1.5, L=12) and the bias's VBN diode (1.5/6) sit in different
       length bins of the kit's model, so the DAC step follows process more than it did
       with two L=6 units in series.
     - minor
     - None. The bits keep their binary weights, and the search only sees a larger step.
       The LSB is 7.75, 7.84 and 7.63 nA at typical, slow_cold and fast_hot, against
       7.52, 7.43 and 7.64 nA with the series pair.
     - The bit_weights row at three corners (worst 0.0024 LSB) and the offset bench at
       typical with 30 samples (calibrated -0.38 to +0.46 mV, a step of 0.470 mV and a
       range of +-14.8 mV).
   * - 22
     - Every decision in CI is right only because ngspice's transient is noiseless. The
       latch's own noise (0.44, 0.24 and 0.76 mV at the input behind a gain of 8) and the
       .noise figure add to about 0.47, 0.28 and 0.78 mV, so with THR = 2 an idle input
       would decide 1 on up to 10% of edges at fast_hot.
     - serious
     - A second resistively loaded PMOS stage (gain_stage, gain 6.7 to 9.6 on its
       extracted layout, 2 uA) between the first stage and the sampler, so the latch and
       the sampled kT/C reach the input divided by about 64.
     - The model bench's whole input-referred noise (comparator in track from .noise,
       latch from an S-curve with its device noise injected) and its own rows at every
       corner, 0.15 mV at typical and 0.20 mV at slow_cold and fast_hot. The record of
       the whole comparator with device noise in every block (crossings record).
   * - 23
     - The search keeps or drops each bit on one decision, so with that noise the
       calibrated residual reaches 1.23 and 1.83 mV at 3 sigma at typical and fast_hot,
       against the 1 mV offset limit.
     - serious
     - The lower noise of case 22. A majority of three decisions a bit was not needed,
       because at the target noise the trials meet the limit at every corner.
     - The calibration bench: 500 seeded wake-ups around the model at each corner's
       parameters with that corner's whole noise, and its own rows within +-1 mV.
   * - 24
     - The model's noise came from .noise of the preamplifier and DAC alone, so its sweep
       and long pattern left out the sampled nodes and the latch and were optimistic by 3
       to 7 times in sigma.
     - moderate
     - The model bench takes its noise from the same whole-noise runs that the own rows
       judge. The sweep and the long pattern were run again with the new parameters.
     - The model bench at every corner, and the model records.
   * - 25
     - The latch's benches held SP and SN on 20 fF, about three times what the sampler and
       its wires put there, so the latch's noise and decision time were those of another
       load.
     - moderate
     - The latch's decision-time and noise benches drive the real sampler, which holds SP
       and SN with the comparator's wire estimates.
     - The latch's own row (LCLK to DECIDED) and the whole-noise runs.
   * - 26
     - The latch's noise left the pending list while it was still unmet, so nothing
       printed it as open.
     - moderate
     - A figure of our own stays on the pending list with its best figure until it is met
       or three recorded attempts show it out of reach. The whole-noise rows stood on the
       list until the second stage met them.
     - The own rows input_noise and input_noise_extremes in every sign-off run.
   * - 27
     - The benches' match was tuned to a 38 fF macro input. Drawn, the detector presents
       66 fF at 868 MHz, mostly the coupling capacitor's bottom plate and the wiring on its
       gate side, so the Q 10 match sat off resonance and -40 dBm gave about 35% less
       envelope.
     - moderate
     - Every bench's shunt is 297 fF, 363 fF less the drawn input at typical.
     - The detector's own bench, which measures the block's input by an AC run, prints it
       (65 to 66 fF over the corners) and tunes its own shunt. No row holds the macro's
       297 fF to that figure.
   * - 28
     - Drawn, the detector and the bias simulate every finger as its own device, about
       280 instances where the schematics had a dozen multiplied ones. Each detector run of
       the model bench took ten times as long, and the bench, which signoff starts late,
       took CI to 32 minutes.
     - moderate
     - The model bench runs its three fit levels side by side, then the bracket's ends and
       middle side by side, at normal priority. Nothing that it measures was shortened.
     - The CI run's wall time in the README's results.
   * - 29
     - trim_search has no power-on reset, so powered up with PD low it can raise READY
       on an uncalibrated code.
     - moderate
     - PD must be high during power-up, or pulsed once after the supplies settle.
     - Pin tables and wake-up text; no bench.
   * - 30
     - The model bench's detector runs were unconverged in time step; fit and comparison
       shared the error, hiding a miss of over 1 dB at fast_hot.
     - moderate
     - Gear at 5 and 10 ps, extrapolated to zero step; refitted.
     - Own row model_convergence.
