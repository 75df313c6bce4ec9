* Stand-in shifter for the level_shifter_crossing measurement: VDDA at 1.6 V, leakier with A high,
* so the worst is the last of the four states (down high, 0.92 nA)
* bench: level_shifter_crossing
* expect: leak_up_low_na = 0.18 0.002
* expect: leak_up_high_na = 0.82 0.002
* expect: leak_down_low_na = 0.2 0.002
* expect: leak_down_high_na = 0.92 0.002
* expect: leakage_na = 0.92 0.002
* expect: up_y_rise_ps = 500 2
* expect: down_y_fall_ps = 200 2
.param vdd = 1.6
.param glow = 0.1n
.param ghigh = 0.5n
.include level_shifter_crossing_stand_in.inc
.subckt level_shifter A Y YB VDDI VDDO VSS
xshift A Y YB VDDI VDDO VSS stand_in_shifter
.ends
