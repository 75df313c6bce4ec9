* trim_search RTL through d_cosim (Icarus), outputs driven by kit buffers on VCCD

.subckt trim_search_rtl CLK PD DOUT THR0 THR1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH READY
+ VCCD VSS

* inputs, one threshold at half of VCCD
* A band between in_low and in_high drives X, and 0 to X to 1 is two posedges in Verilog.
ainputs [%vd(CLK VSS) %vd(PD VSS) %vd(DOUT VSS) %vd(THR0 VSS) %vd(THR1 VSS)]
+ [clk_d pd_d dout_d thr0_d thr1_d] trim_search_in
.model trim_search_in adc_bridge in_low={vccd/2} in_high={vccd/2}

* the RTL, ports in the order of the trim_search_cosim module
acore [clk_d pd_d dout_d thr0_d thr1_d]
+ [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d search_d ready_d] trim_search_image
.model trim_search_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_search.vvp"]

* outputs at VCCD level
aoutputs [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d search_d ready_d]
+ [%vd(trim0_a VSS) %vd(trim1_a VSS) %vd(trim2_a VSS) %vd(trim3_a VSS) %vd(trim4_a VSS)
+ %vd(trim5_a VSS) %vd(search_a VSS) %vd(ready_a VSS)] trim_search_out
.model trim_search_out dac_bridge out_low=0 out_high={vccd}

xbuf_trim0  trim0_a  VSS VSS VCCD VCCD TRIM0  sky130_fd_sc_hd__buf_2
xbuf_trim1  trim1_a  VSS VSS VCCD VCCD TRIM1  sky130_fd_sc_hd__buf_2
xbuf_trim2  trim2_a  VSS VSS VCCD VCCD TRIM2  sky130_fd_sc_hd__buf_2
xbuf_trim3  trim3_a  VSS VSS VCCD VCCD TRIM3  sky130_fd_sc_hd__buf_2
xbuf_trim4  trim4_a  VSS VSS VCCD VCCD TRIM4  sky130_fd_sc_hd__buf_2
xbuf_trim5  trim5_a  VSS VSS VCCD VCCD TRIM5  sky130_fd_sc_hd__buf_2
xbuf_search search_a VSS VSS VCCD VCCD SEARCH sky130_fd_sc_hd__buf_2
xbuf_ready  ready_a  VSS VSS VCCD VCCD READY  sky130_fd_sc_hd__buf_2

.ends trim_search_rtl
