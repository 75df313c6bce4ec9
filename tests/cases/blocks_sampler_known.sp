* bench: sampler_hold
* expect: step_sp_mv = 43.90 0.2
* expect: step_sn_mv = 22.22 0.2
* expect: hold_error_mv = 21.68 0.3
* expect: lclk_delay_ns = 4.0 0.05
* Ideal switches closed while CLK is low, LCLK = CLK through a 4 ns line, and a 1.8 V step
* through 0.2 fF onto SP and 0.1 fF onto SN 2 ns after the edge: with the bench's 8 fF the
* held values move by 1.8 * 0.2 / 8.2 = 43.90 mV and 1.8 * 0.1 / 8.1 = 22.22 mV.
.subckt sampler VDDA VSS OUTP OUTN SP SN CLK DECIDED LCLK
bphi phi VSS v = v(CLK, VSS) > 0.9 ? 0 : 1.8
s1 OUTP SP phi VSS swm
s2 OUTN SN phi VSS swm
.model swm sw vt=0.9 vh=0 ron=100 roff=1e16
tdl CLK VSS lclk_i VSS z0=50 td=4n
rdl lclk_i VSS 50
blclk LCLK VSS v = v(lclk_i, VSS)
vk k VSS pwl(0 0 3.002u 0 3.0021u 1.8)
ckp k SP 0.2f
ckn k SN 0.1f
rdec DECIDED VSS 1meg
.ends
