* Stand-in that has left reset: READY high, so its current is no power-down leakage
* expect: fail
.subckt trim_search_routed CLK PD DOUT THR0 THR1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH READY VCCD VSS
rsearch_high VCCD SEARCH 100meg
rsearch_low SEARCH VSS 900meg
rready READY VCCD 1meg
rtrim0 TRIM0 VSS 1meg
rtrim1 TRIM1 VSS 1meg
rtrim2 TRIM2 VSS 1meg
rtrim3 TRIM3 VSS 1meg
rtrim4 TRIM4 VSS 1meg
rtrim5 TRIM5 VSS 1meg
.ends
