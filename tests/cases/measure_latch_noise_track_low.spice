* bench: latch_noise
* expect: missing sampled_mv_rms
* The known comparator behind a sampler that halves every negative level, so those levels
* are tracked off at SP - SN.
.option seed=1
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
voffset SP spo dc 0 trrandom(2 {period} {reset_draw} 2m 0)
bout DOUT_A VSS v = v(spo, SN) > 0 ? v(VDDA, VSS) : 0
bdec DECIDED VSS v = v(LCLK, VSS)
tmid LCLK VSS lclk_late VSS z0=50 td=1.5n
rmid lclk_late VSS 50
bdn dn VSS v = v(lclk_late, VSS)/2
bdp dp VSS v = v(lclk_late, VSS)/2
.ends
.subckt sampler VDDA VSS OUTP OUTN SP SN CLK DECIDED LCLK
bsp SP VSS v = v(OUTP, OUTN) < 0 ? (3*v(OUTP) + v(OUTN))/4 : v(OUTP)
bsn SN VSS v = v(OUTP, OUTN) < 0 ? (v(OUTP) + 3*v(OUTN))/4 : v(OUTN)
tclk CLK VSS lclk_late VSS z0=50 td=4n
rclk lclk_late VSS 50
blclk LCLK VSS v = v(lclk_late, VSS)
.ends
