* Stand-in shifter for the level_shifter_crossing measurement: Y rises 500 ps and falls 200 ps after A,
* YB falls 200 ps and rises 500 ps after it; 0.2 nA with A low and 0.56 nA with A high
* bench: level_shifter_crossing
* expect: up_y_rise_ps = 500 2
* expect: up_y_fall_ps = 200 2
* expect: up_yb_fall_ps = 200 2
* expect: up_yb_rise_ps = 500 2
* expect: down_y_rise_ps = 500 2
* expect: down_y_fall_ps = 200 2
* expect: down_yb_fall_ps = 200 2
* expect: down_yb_rise_ps = 500 2
* expect: delay_ps = 500 2
* expect: leak_up_low_na = 0.2 0.002
* expect: leak_up_high_na = 0.56 0.002
* expect: leak_down_low_na = 0.2 0.002
* expect: leak_down_high_na = 0.56 0.002
* expect: leakage_na = 0.56 0.002
.param glow = 0.1n
.param ghigh = 0.3n
.include level_shifter_crossing_stand_in.inc
.subckt level_shifter A Y YB VDDI VDDO VSS
xshift A Y YB VDDI VDDO VSS stand_in_shifter
.ends
