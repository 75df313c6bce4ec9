# tavwake-slicer

tavwake-slicer is a SKY130 hard macro, the always-on slicer of an 868 MHz OOK wake-up
receiver. It takes the carrier from an off-chip L match of Q 10 and returns a sliced data
bit at 100 kb/s on a 1 MHz sample clock. A power-down pin stops every current path, and
after each power-down the macro calibrates its own offset before it raises READY.

An NMOS source follower in weak inversion rectifies the carrier into a DC step, and an
identical replica with no RF sets the reference. A resistively loaded PMOS preamplifier
amplifies the difference by about 11, a 6-bit current DAC in its loads trims the offset,
and a dynamic latch decides on each rising clock edge. Sampling switches sit between the
preamplifier and the latch. They open before the latch fires, and once the latch has
decided, its sampled nodes are shorted together and released just before the switches
close again. The latch therefore never kicks the detector's high-impedance node, and each
sample starts without memory of the last one. This is technique II of Figueiredo and
Vital, "Kickback Noise Reduction Techniques for CMOS Latched Comparators" (IEEE
Transactions on Circuits and Systems II, July 2006), Section III-C.

```
 RF_IN --||--+--[envelope_detector]---INP--+                      CLK, PD (level shifted)
   Cc        |   source follower, 1 pF     | 1 pF                       |
            Rb   replica (no RF), 1 pF ---INN--+ 1 pF                   v
                                           [preamp]--OUTP/OUTN-->[sampler]-->[latch]--> DOUT
                                              ^ 250 fF each          ^ equalise   | decided
                           [bias] ------------+                      +------------+
                      beta multiplier         |
                      + start-up          [trim_dac] <-- TRIM[5:0], SEARCH -- [trim_search] <-- DOUT, CLK, PD, THR
                                                                                  --> READY
```

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| RF_IN | input | analog | carrier from the matching network, DC at 0 V |
| CLK | input | VCCD | 1 MHz sample clock, 50% duty |
| PD | input | VCCD | power-down, active high; resets the logic |
| THR[1:0] | input | VCCD | slicing threshold, THR x 0.5 mV above the calibrated null |
| DOUT | output | VCCD | sliced bit, valid from 50 ns after each rising CLK edge to the next |
| READY | output | VCCD | calibration done; DOUT is data from the next rising edge |
| TRIM[5:0] | output | VCCD | trim code in use |
| VDDA, VCCD, VSS | supply | | 1.7 to 1.9 V each, independently; one ground |

The macro calibrates only after a power-down, and the trim step follows n kT/q. PD must
therefore be pulsed, with the RF input idle, before the temperature moves 10 C from the
last calibration.

## Results

RESULTS_TABLE

## Tools

The project needs the tools of this machine kind: ngspice 45 with XSPICE and d_cosim,
xschem, Icarus Verilog, Yosys, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. `signoff run` judges every row of the specification and ends
with a verdict line. Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up and runs:

| Command | What it does |
|---|---|
| `make bench-receive` | builds the netlists and the logic, then runs the main bench (whole macro, wake-up, calibration and a -40 dBm pulse) at the typical corner |
| `make test` | builds everything, runs the project's own tests and the whole `signoff run signoff/slicer.toml`, and prints the pending list |

`make bench-NAME CORNER=slow_cold` runs any other bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bias, envelope_detector, preamp, trim_dac, sampler, latch, level_shifter) |
| `spice/` | hand-written levels above them (comparator, crossings, tavwake_slicer) |
| `rtl/` | trim_search in SystemVerilog and its build |
| `tb/` | the trim_search testbench |
| `benches/` | ngspice decks, one for each figure of the specification |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests; `tests/cases/` holds their inputs |
| `doc/` | design review and design failures |
