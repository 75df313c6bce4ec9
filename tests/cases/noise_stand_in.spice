* behavioural comparator, bias and level shifters for the noise benches' tests
.option seed=1
.param noise_on = 0
.param stand_sigma = 0
.param stand_offset = 0
.param stand_sign = 1
.param stand_edge = 1
.param stand_decides = 1
.param stand_tau = 1n

.subckt level_shifter A Y YB VDDI VDDO VSS
by Y VSS v = v(A, VSS) > v(VDDI, VSS)/2 ? v(VDDO, VSS) : 0
byb YB VSS v = v(A, VSS) > v(VDDI, VSS)/2 ? 0 : v(VDDO, VSS)
.ends

.subckt bias VDDA VSS PD PDB VBP VBN VB
rvbp VBP VSS 1meg
rvbn VBN VSS 1meg
rvb VB VSS 1meg
.ends

* The input lags by stand_tau, gains an offset and a Gaussian draw held for a period, and
* is held on the rising clock edge (the falling one with stand_edge = -1). SP and SN
* carry it with a gain of 64.
.subckt comparator VDDA VSS INP INN VBP VBN CLK PD T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B
+ SEARCH SEARCHB DOUT_A DECIDED
bdiff diff VSS v = v(INP, INN)
rlag diff lag 1k
clag lag VSS {stand_tau/1k}
vnz nz VSS dc 0 trrandom(2 1u 0.3u 1 0)
bsum sum VSS v = v(lag, VSS) + stand_offset + noise_on*stand_sigma*v(nz, VSS)
bclk hold VSS v = stand_edge > 0 ? v(CLK, VSS) : v(VDDA, CLK)
shold sum held VSS hold track
chold held VSS 1p
bsp sp VSS v = 0.45 + 32*v(held, VSS)
bsn sn VSS v = 0.45 - 32*v(held, VSS)
bout DOUT_A VSS v = stand_sign*v(held, VSS) > 0 ? v(VDDA, VSS) : 0
bdec DECIDED VSS v = stand_decides*v(CLK, VSS)
.model track sw vt=-0.9 vh=0.05 ron=1 roff=1e12
.ends
