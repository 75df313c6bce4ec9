# Model records

These records run the real-number model with the slow_cold parameters
(`model/slow_cold.params`, 0 C), which the model bench wrote from its block runs at that
corner. The model's noise is the macro's whole input-referred noise at that corner,
0.096 mV rms at slow_cold: the comparator in track from .noise with the sampled nodes'
kT/C, and the latch from an S-curve with its device noise injected. The parameter files
come from the model bench's runs on commit c0ea838, with every analog block simulated
from its extracted layout, the match tuned to the drawn input, and the detector's steps
extrapolated to zero time step.

## Bits in error against RF level

`make model-sweep` sends 1000 PRBS-9 bits at 100 kb/s at each level from -60 to -44 dBm,
with THR = 2, after a wake-up and calibration, and writes `doc/model_sweep.csv`. A bit is
in error when any decision from its third clock to its last differs from it. The run
below is on commit be48ac1 with those parameter files and took 111 CPU seconds.

| Level (dBm) | Bits in error of 1000 |
|---|---|
| -60 to -53 | 496 (every one is missed) |
| -52 | 492 |
| -51 | 114 |
| -50 to -44 | 0 |

The edge lies between -52 and -50 dBm, 10 dB below the lowest level promised for data
(-40 dBm). The model bench puts the 1 mV envelope step at -50.18 dBm on both the model and
the transistors at slow_cold, and THR = 2 sets the threshold two trim steps (0.86 mV at
slow_cold) above the calibrated null, which the envelope reaches near -50.8 dBm.

## Long pattern

`make model-long` sends 20000 PRBS-9 bits at -45 dBm and writes `doc/model_long.csv`. On
commit be48ac1 it gave no bit in error and no decision in error (160000 decisions
judged, 126 CPU seconds).
