* bench: latch_noise
* expect: sampled_mv_rms = 2.0 0.5
* expect: trip_mv = 1.5 0.8
* Sign comparator with a Gaussian offset of 2 mV rms about a fixed +1.5 mV.
.option seed=1
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
voffset SP spo dc 0 trrandom(2 {period} {reset_draw} 2m 1.5m)
bout DOUT_A VSS v = v(spo, SN) > 0 ? v(VDDA, VSS) : 0
bdec DECIDED VSS v = v(LCLK, VSS)
tmid LCLK VSS lclk_late VSS z0=50 td=1.5n
rmid lclk_late VSS 50
bdn dn VSS v = v(lclk_late, VSS)/2
bdp dp VSS v = v(lclk_late, VSS)/2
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
