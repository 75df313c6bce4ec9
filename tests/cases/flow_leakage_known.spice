* Stand-in held in reset that draws 1.8 nA: 1 Gohm from VCCD, SEARCH high and READY low
* expect: leakage_na = 1.8 0.01
.subckt trim_search_routed CLK PD DOUT THR0 THR1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH READY VCCD VSS
rsearch_high VCCD SEARCH 100meg
rsearch_low SEARCH VSS 900meg
rready READY VSS 1meg
rtrim0 TRIM0 VSS 1meg
rtrim1 TRIM1 VSS 1meg
rtrim2 TRIM2 VSS 1meg
rtrim3 TRIM3 VSS 1meg
rtrim4 TRIM4 VSS 1meg
rtrim5 TRIM5 VSS 1meg
.ends
