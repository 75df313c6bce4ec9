# Model records

These records run the real-number model with the slow_cold parameters
(`model/slow_cold.params`, 0 C), which the model bench wrote from its block runs at that
corner. The model's noise is the macro's whole input-referred noise at that corner,
0.096 mV rms at slow_cold: the comparator in track from .noise with the sampled nodes'
kT/C, and the latch from an S-curve with its device noise injected. The parameter files
come from the model bench's runs on commit ff3aee6 (19d2ad6 at typical), with every
analog block simulated from its extracted layout and the match tuned to the drawn input.

## Bits in error against RF level

`make model-sweep` sends 1000 PRBS-9 bits at 100 kb/s at each level from -60 to -44 dBm,
with THR = 2, after a wake-up and calibration, and writes `doc/model_sweep.csv`. A bit is
in error when any decision from its third clock to its last differs from it. The run
below is on commit ff3aee6 with those parameter files and took 124 CPU seconds.

| Level (dBm) | Bits in error of 1000 |
|---|---|
| -60 to -54 | 496 (every one is missed) |
| -53 | 494 |
| -52 | 161 |
| -51 to -44 | 0 |

The edge lies between -53 and -51 dBm, 11 dB below the lowest level promised for data
(-40 dBm). The model bench puts the 1 mV envelope step at -51.1 dBm on the model and
-51.2 dBm on the transistors at slow_cold, and THR = 2 sets the threshold two trim
steps (0.86 mV at slow_cold) above the calibrated null, which the envelope reaches near
-52 dBm.

## Long pattern

`make model-long` sends 20000 PRBS-9 bits at -45 dBm and writes `doc/model_long.csv`. On
commit ff3aee6 it gave no bit in error and no decision in error (160000 decisions
judged, 137 CPU seconds).
