* bench: latch_decide
* expect: missing decide_ns
* DECIDED never rises.
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
rdec DECIDED VSS 1meg
rl LCLK VSS 1meg
bout DOUT_A VSS v = v(SP, SN) > 0 ? v(VDDA, VSS) : 0
.ends
