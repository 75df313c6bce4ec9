* bench: latch_decide
* expect: missing decide_ns
* DOUT_A answers the wrong way round, so the delay is not judged.
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
tdl LCLK VSS dec_i VSS z0=50 td=5n
rdl dec_i VSS 50
bdec DECIDED VSS v = v(dec_i, VSS)
bout DOUT_A VSS v = v(SP, SN) < 0 ? v(VDDA, VSS) : 0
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
