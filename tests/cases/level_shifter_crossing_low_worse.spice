* Stand-in shifter for the level_shifter_crossing measurement: VCCD at 1.6 V, leakier with A low,
* so the worst is the first of the four states (up low, 0.92 nA) and the others are unequal
* bench: level_shifter_crossing
* expect: leak_up_low_na = 0.92 0.002
* expect: leak_up_high_na = 0.38 0.002
* expect: leak_down_low_na = 0.82 0.002
* expect: leak_down_high_na = 0.34 0.002
* expect: leakage_na = 0.92 0.002
.param vccd = 1.6
.param glow = 0.5n
.param ghigh = 0.2n
.include level_shifter_crossing_stand_in.inc
.subckt level_shifter A Y YB VDDI VDDO VSS
xshift A Y YB VDDI VDDO VSS stand_in_shifter
.ends
