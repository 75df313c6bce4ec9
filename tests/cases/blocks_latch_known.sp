* bench: latch_decide
* expect: decide_p_ns = 5.0 0.02
* expect: decide_n_ns = 5.0 0.02
* expect: decide_ns = 5.0 0.02
* DECIDED is LCLK through a 5 ns line; DOUT_A is the sign of SP - SN. The sampler passes
* OUTP and OUTN and delays CLK by 4 ns into LCLK.
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
tdl LCLK VSS dec_i VSS z0=50 td=5n
rdl dec_i VSS 50
bdec DECIDED VSS v = v(dec_i, VSS)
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
