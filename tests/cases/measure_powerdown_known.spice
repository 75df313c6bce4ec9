* bench: powerdown
* expect: ivdda_na = 100 0.5
* expect: ivdda_stopped_na = 100 0.5
* expect: ivccd_na = 50 0.5
* Stand-ins that draw 100 nA from VDDA (18 MOhm) and 50 nA from VCCD (36 MOhm) at 1.8 V.
.subckt tavwake_slicer RF_IN CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT VDDA VCCD VSS
ra VDDA VSS 18meg
rc VCCD VSS 36meg
rrf RF_IN VSS 1meg
rdout DOUT VSS 1meg
.ends
.subckt trim_search_gl CLK PD DOUT THR0 THR1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH READY VCCD VSS
rready READY VSS 1meg
rt0 TRIM0 VSS 1meg
rt1 TRIM1 VSS 1meg
rt2 TRIM2 VSS 1meg
rt3 TRIM3 VSS 1meg
rt4 TRIM4 VSS 1meg
rt5 TRIM5 VSS 1meg
rse SEARCH VSS 1meg
.ends
