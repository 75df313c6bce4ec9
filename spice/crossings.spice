* crossings: clock gating and level shifters between the logic and the analog core

.subckt crossings CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT
+ CLK_A PD_A PDB_A T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH_A SEARCHB_A DOUT_A
+ VDDA VCCD VSS

* clock gating, logic side
* The clock is gated before its level shifter, so the VDDA side sees no edge in power-down.
xgate PD CLK VSS VSS VCCD VCCD clk_gated sky130_fd_sc_hd__and2b_1

* into VDDA
xls_pd     PD        PD_A     PDB_A     VCCD VDDA VSS level_shifter
xls_clk    clk_gated CLK_A    clkb_a    VCCD VDDA VSS level_shifter
xls_trim0  TRIM0     T0       T0B       VCCD VDDA VSS level_shifter
xls_trim1  TRIM1     T1       T1B       VCCD VDDA VSS level_shifter
xls_trim2  TRIM2     T2       T2B       VCCD VDDA VSS level_shifter
xls_trim3  TRIM3     T3       T3B       VCCD VDDA VSS level_shifter
xls_trim4  TRIM4     T4       T4B       VCCD VDDA VSS level_shifter
xls_trim5  TRIM5     T5       T5B       VCCD VDDA VSS level_shifter
xls_search SEARCH    SEARCH_A SEARCHB_A VCCD VDDA VSS level_shifter

* back to VCCD
xls_dout DOUT_A DOUT doutb VDDA VCCD VSS level_shifter

* wire estimates
cw_clk_gated clk_gated VSS 2f
cw_clk_a     CLK_A     VSS 5f
cw_pd_a      PD_A      VSS 10f
cw_dout      DOUT      VSS 5f
.ends crossings
