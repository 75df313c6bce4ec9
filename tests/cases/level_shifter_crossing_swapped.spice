* Stand-in shifter for the level_shifter_crossing measurement with Y and YB swapped: no figure
* bench: level_shifter_crossing
* expect: missing leakage_na
* expect: missing leak_up_low_na
* expect: missing up_y_rise_ps
* expect: missing up_y_fall_ps
* expect: missing down_yb_fall_ps
* expect: missing delay_ps
.param glow = 0.1n
.param ghigh = 0.3n
.include level_shifter_crossing_stand_in.inc
.subckt level_shifter A Y YB VDDI VDDO VSS
xshift A YB Y VDDI VDDO VSS stand_in_shifter
.ends
