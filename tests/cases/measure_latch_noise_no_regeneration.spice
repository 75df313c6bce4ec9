* bench: latch_noise
* expect: missing sampled_mv_rms
* expect: missing integration_ns
* The known comparator whose DN and DP stay low, so no integration window ends.
.option seed=1
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
voffset SP spo dc 0 trrandom(2 {period} {reset_draw} 2m 0)
bout DOUT_A VSS v = v(spo, SN) > 0 ? v(VDDA, VSS) : 0
bdec DECIDED VSS v = v(LCLK, VSS)
rdn dn VSS 1k
rdp dp VSS 1k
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
