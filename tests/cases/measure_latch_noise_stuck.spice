* bench: latch_noise
* expect: missing sampled_mv_rms
* DOUT_A held high, so every level reads all ones.
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
rout DOUT_A VDDA 1k
rout_low DOUT_A VSS 1meg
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
