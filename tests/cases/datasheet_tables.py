"""Writes the datasheet tests' spectra and wake-up tables in ngspice's wrdata layout.

    python3 tests/cases/datasheet_tables.py [FOLDER]

Writes datasheet_noise_flat.txt, datasheet_noise_pole.txt, datasheet_noise_no_column.txt,
datasheet_wakeup_known.txt, datasheet_wakeup_falling.txt and datasheet_wakeup_short.txt
into FOLDER, by default the folder of this file.
"""

import os
import sys

HERE = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
NAMES = ["time", "v(pd)", "v(search)"] + [f"v(trim{bit})" for bit in range(6)] + ["v(ready)", "v(dout)"]


def write(name, header, rows):
    lines = [" " + "  ".join(f"{column:<16}" for column in header)]
    lines += [" " + "  ".join(value if isinstance(value, str) else f"{value:.10e}" for value in row)
              for row in rows]
    with open(os.path.join(HERE, name), "w") as out:
        out.write("\n".join(lines) + "\n")


def wakeup_row(time, pd, search, code, ready, dout=0.0):
    return [time, pd, search] + [1.8 * ((code >> bit) & 1) for bit in range(6)] + [ready, dout]


# flat 10 nV/sqrt(Hz) from 1 Hz to 1 MHz, two points a decade
write("datasheet_noise_flat.txt", ["frequency", "onoise_spectrum"],
      [[10 ** (k / 2), 1e-8] for k in range(13)])

# density falling as 1/f from 10 nV/sqrt(Hz) at 1 kHz to 1 GHz
write("datasheet_noise_pole.txt", ["frequency", "onoise_spectrum"],
      [[1e3 * 10 ** (k / 2), 1e-8 / 10 ** (k / 2)] for k in range(13)])

# the input-referred column in place of the output one
write("datasheet_noise_no_column.txt", ["frequency", "inoise_spectrum"],
      [[10 ** k, 1e-8] for k in range(4)])

# PD falls at 2.25 us, the code passes 49 for 0.1 ns and ends on 33, READY rises at 30 us
known = [wakeup_row(0, 1.8, 0, 0, 0), wakeup_row(2.25e-6, 1.8, 0, 0, 0),
         wakeup_row(2.252e-6, 0, 0, 0, 0), wakeup_row(3e-6, 0, 1.8, 32, 0),
         wakeup_row(10e-6, 0, 1.8, 48, 0), wakeup_row(20e-6, 0, 1.8, 49, 0),
         wakeup_row(20.0001e-6, 0, 1.8, 33, 0),
         wakeup_row(30e-6, 0, 0, 33, 0), wakeup_row(30.002e-6, 0, 0, 33, 1.8),
         wakeup_row(31e-6, 0, 0, 33, 1.8), wakeup_row(35e-6, 0, 0, 33, 1.8)]
write("datasheet_wakeup_known.txt", NAMES, known)

# READY high from the start and falling at 30 us
write("datasheet_wakeup_falling.txt", NAMES, [row[:9] + [1.8 - row[9], row[10]] for row in known])

# one row cut short
short = [row[:] for row in known]
short[4] = short[4][:-1]
write("datasheet_wakeup_short.txt", NAMES, short)
