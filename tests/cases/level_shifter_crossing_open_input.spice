* Stand-in shifter for the level_shifter_crossing measurement with its input open: the outputs
* never leave the state they start in, so no figure
* bench: level_shifter_crossing
* expect: missing leakage_na
* expect: missing leak_up_low_na
* expect: missing up_y_rise_ps
* expect: missing down_y_fall_ps
* expect: missing delay_ps
.param glow = 0.1n
.param ghigh = 0.3n
.include level_shifter_crossing_stand_in.inc
.subckt level_shifter A Y YB VDDI VDDO VSS
ropen A VSS 1g
xshift open Y YB VDDI VDDO VSS stand_in_shifter
ropen_core open VSS 1meg
.ends
