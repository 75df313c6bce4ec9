* bench: recovery
* expect: missing errors
* expect: missing settle_us
* DOUT never reads 1, as if the carrier never arrived, so a count of zero means nothing.
.subckt tavwake_slicer RF_IN CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT VDDA VCCD VSS
rrf RF_IN VSS 1meg
rdout DOUT VSS 1meg
.ends
.subckt trim_search_rtl CLK PD DOUT THR0 THR1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH READY VCCD VSS
vready ready_src VSS pwl(0 0 31.0u 0 31.01u 1.8)
rready ready_src READY 100
rt0 TRIM0 VSS 1meg
rt1 TRIM1 VSS 1meg
rt2 TRIM2 VSS 1meg
rt3 TRIM3 VSS 1meg
rt4 TRIM4 VSS 1meg
rt5 TRIM5 VSS 1meg
rse SEARCH VSS 1meg
.ends
