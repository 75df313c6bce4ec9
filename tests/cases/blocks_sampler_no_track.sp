* bench: sampler_hold
* expect: missing hold_error_mv
* The switches never close, so SP and SN never reach OUTP and OUTN.
.subckt sampler VDDA VSS OUTP OUTN SP SN CLK DECIDED LCLK
bphi phi VSS v = 0
s1 OUTP SP phi VSS swm
s2 OUTN SN phi VSS swm
.model swm sw vt=0.9 vh=0 ron=100 roff=1e16
rsp SP VSS 1g
rsn SN VSS 1g
blclk LCLK VSS v = v(CLK, VSS)
rdec DECIDED VSS 1meg
.ends
