* bench: drift
* expect: residual_0c_mv = 0.15 0.02
* expect: residual_10c_mv = 0.425 0.02
* Stand-in comparator whose step follows absolute temperature: trip point
* 0.5 (code - 32) (T/273.15) + 0.25 - 0.25 SEARCH mV. Against +7.6 mV at 0 C the search
* ends at code 47; with SEARCH low the trip point is 7.75 mV at 0 C and 8.025 mV at 10 C,
* so the residuals are +0.15 and +0.425 mV.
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
bcode code VSS v = (v(T0) > 0.9) + 2*(v(T1) > 0.9) + 4*(v(T2) > 0.9) + 8*(v(T3) > 0.9) + 16*(v(T4) > 0.9) + 32*(v(T5) > 0.9)
btrip trip VSS v = 1m*(0.5*(v(code) - 32)*(temper + 273.15)/273.15 + 0.25 - 0.25*(v(SEARCH) > 0.9))
bdec DOUT_A VSS v = v(INP, INN) > v(trip) ? 1.8 : 0
.ends
