* tavwake_slicer: analog top level of the wake-up slicer

.subckt tavwake_slicer RF_IN CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT VDDA VCCD VSS

xio CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH DOUT
+ clk_a pd_a pdb_a t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search_a searchb_a dout_a
+ VDDA VCCD VSS crossings

xbias VDDA VSS pd_a pdb_a vbp vbn vb bias
xdet  VDDA VSS RF_IN vb vbn inp inn envelope_detector
xcomp VDDA VSS inp inn vbp vbn clk_a pd_a
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search_a searchb_a
+ dout_a decided comparator

* wire estimates between blocks
cw_inp    inp    VSS 5f
cw_inn    inn    VSS 5f
cw_vbp    vbp    VSS 10f
cw_vbn    vbn    VSS 10f
cw_vb     vb     VSS 5f
cw_dout_a dout_a VSS 3f
.ends tavwake_slicer
