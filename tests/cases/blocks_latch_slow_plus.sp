* bench: latch_decide
* expect: decide_p_ns = 7.0 0.02
* expect: decide_n_ns = 5.0 0.02
* expect: decide_ns = 7.0 0.02
* DECIDED follows LCLK by 5 ns for one sign and 7 ns for the other, slower at +1 mV.
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
tfast LCLK VSS late_fast VSS z0=50 td=5n
rfast late_fast VSS 50
tslow LCLK VSS late_slow VSS z0=50 td=7n
rslow late_slow VSS 50
bdec DECIDED VSS v = v(SP, SN) > 0 ? v(late_slow, VSS) : v(late_fast, VSS)
bout DOUT_A VSS v = v(SP, SN) > 0 ? v(VDDA, VSS) : 0
.ends
.subckt sampler VDDA VSS OUTP OUTN SP SN CLK DECIDED LCLK
rsp OUTP SP 1k noisy=0
rsn OUTN SN 1k noisy=0
csp SP VSS 10f
csn SN VSS 10f
tclk CLK VSS lclk_late VSS z0=50 td=4n
rclk lclk_late VSS 50
blclk LCLK VSS v = v(lclk_late, VSS)
.ends
