* bench: active
* expect: missing idd_ua
* READY rises at 33 us, and the transient stops at 36 us, inside the averaging window
* (34.5 to 38.5 us), where a square root in a B source runs out of range.
.subckt tavwake_slicer RF_IN CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT VDDA VCCD VSS
ra VDDA VSS 360k
rc VCCD VSS 1.2meg
rrf RF_IN VSS 1meg
rdout DOUT VSS 1meg
bstop nstop VSS v = sqrt(36u - time)
rstop nstop VSS 1k
.ends
.subckt trim_search_gl CLK PD DOUT THR0 THR1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH READY VCCD VSS
vready ready_src VSS pwl(0 0 33.0u 0 33.01u 1.8)
rready ready_src READY 100
rt0 TRIM0 VSS 1meg
rt1 TRIM1 VSS 1meg
rt2 TRIM2 VSS 1meg
rt3 TRIM3 VSS 1meg
rt4 TRIM4 VSS 1meg
rt5 TRIM5 VSS 1meg
rse SEARCH VSS 1meg
.ends
