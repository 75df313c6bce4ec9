* Stand-in shifter for the level_shifter_crossing measurement with 16 ns more delay, so Y rises
* only after A has fallen and falls after the run: the leakage stands, no delay is printed
* bench: level_shifter_crossing
* expect: leakage_na = 0.56 0.002
* expect: missing up_y_rise_ps
* expect: missing up_yb_fall_ps
* expect: missing down_y_fall_ps
* expect: missing delay_ps
.param glow = 0.1n
.param ghigh = 0.3n
.include level_shifter_crossing_stand_in.inc
.subckt level_shifter A Y YB VDDI VDDO VSS
ecopy copy VSS A VSS 1
rcopy copy line 50
tlate line VSS late VSS z0=50 td=16n
rlate late VSS 50
elate delayed VSS late VSS 2
xshift delayed Y YB VDDI VDDO VSS stand_in_shifter
.ends
