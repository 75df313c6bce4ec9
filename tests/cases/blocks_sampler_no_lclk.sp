* bench: sampler_hold
* expect: missing lclk_delay_ns
* expect: hold_error_mv = 0 0.01
* LCLK never rises: no delay is printed, and the ideal switches hold without error.
.subckt sampler VDDA VSS OUTP OUTN SP SN CLK DECIDED LCLK
bphi phi VSS v = v(CLK, VSS) > 0.9 ? 0 : 1.8
s1 OUTP SP phi VSS swm
s2 OUTN SN phi VSS swm
.model swm sw vt=0.9 vh=0 ron=100 roff=1e16
rl LCLK VSS 1meg
rdec DECIDED VSS 1meg
.ends
