# Design failures

Each entry is a failure met while building the design, with its cause and the fix. The
run that showed it is named where it matters.

## Benches

- The control language took `let got = bit > vh` as a redirection to a file named `vh`,
  so every decision read as the raw voltage. The benches now compare with `gt`, `lt`,
  `ge` and `ne`. Found by the receive measurement's stand-in case.
- A failed `meas` kept the sentinel -1, but a real low DOUT sample can be -1e-12 V, so the
  check fired on a good sample. The sentinel is now -1e30.
- In the step bench the +1 mV input returned to the offset level exactly at the second
  checked edge, so that decision raced the input. The small step is now held 4 us.
  Found by the step measurement's stand-in case.
