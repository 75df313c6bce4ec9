* bench: active
* expect: idd_ua = 7.55 0.01
* VCCD draws 1.5 uA and a 50 uA pulse of 20 ns (1 ns edges) from every rising clock
* edge, 1.05 uA on average, and READY rises at 33 us. Whole periods from a rising edge
* hold four pulses. A window that counted the pulse at its end as well would read 7.81.
.subckt tavwake_slicer RF_IN CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT VDDA VCCD VSS
ra VDDA VSS 360k
rc VCCD VSS 1.2meg
ip VCCD VSS pulse(0 50u 0.5u 1n 1n 20n 1u)
rrf RF_IN VSS 1meg
rdout DOUT VSS 1meg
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
