* bench: latch_decide
* expect: missing decide_ns
* DECIDED never rises.
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
rdec DECIDED VSS 1meg
rl LCLK VSS 1meg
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
