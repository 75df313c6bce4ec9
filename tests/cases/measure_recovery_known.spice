* bench: recovery
* expect: errors = 2 0
* expect: settle_us = 10.0 0.01
* Stand-ins with a known answer. The carrier runs from 35.5 to 38.5 us, so the judged
* edges are 40.5 to 50.5 us. DOUT is 1 for the edges 36.5 to 39.5 us, then wrong at
* 42.5 and 47.5 us, so the all-zero run starts at 48.5 us, 10 us after the carrier.
.subckt tavwake_slicer RF_IN CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT VDDA VCCD VSS
rrf RF_IN VSS 1meg
vdout dout_src VSS pwl(0 0 36.6u 0 36.61u 1.8 40.4u 1.8 40.41u 0
+ 42.6u 0 42.61u 1.8 43.4u 1.8 43.41u 0 47.6u 0 47.61u 1.8 48.4u 1.8 48.41u 0)
rdout dout_src DOUT 100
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
