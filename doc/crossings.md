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

CROSSINGS_TABLE

RECORDS
