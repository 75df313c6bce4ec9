* bench: drift
* expect: missing residual_0c_mv
* expect: missing residual_10c_mv
* Stand-in comparator that never decides 1, so no trip point lies in the window.
.subckt crossings CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT
+ CLK_A PD_A PDB_A T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH_A SEARCHB_A DOUT_A
+ VDDA VCCD VSS
rt0 TRIM0 T0 100
rt1 TRIM1 T1 100
rt2 TRIM2 T2 100
rt3 TRIM3 T3 100
rt4 TRIM4 T4 100
rt5 TRIM5 T5 100
rse SEARCH SEARCH_A 100
rdout DOUT_A DOUT 100
rd DOUT VSS 1meg
.ends
.subckt bias VDDA VSS PD PDB VBP VBN VB
rbp VBP VSS 1meg
rbn VBN VSS 1meg
rb VB VSS 1meg
.ends
.subckt envelope_detector VDDA VSS RF_IN VB VBN INP INN
vp INP VSS 0.28
vn INN VSS 0.28
.ends
.subckt comparator VDDA VSS INP INN VBP VBN CLK PD T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH SEARCHB DOUT_A DECIDED
rdec DOUT_A VSS 1k
.ends
