* bench: sampler_hold
* expect: missing hold_error_mv
* The switches never open, so SP and SN follow the 50 mV move of OUTP and OUTN.
.subckt sampler VDDA VSS OUTP OUTN SP SN CLK DECIDED LCLK
bphi phi VSS v = v(CLK, VSS) > 0.9 ? 0 : 1.8
rs1 OUTP SP 100
rs2 OUTN SN 100
blclk LCLK VSS v = v(CLK, VSS)
rdec DECIDED VSS 1meg
.ends
