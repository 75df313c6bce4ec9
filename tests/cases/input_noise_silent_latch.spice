* input_noise stand-in cells: the known ones with a noiseless latch, whose S-curve has no
* width, so only the comparator's figures are printed.
* expect: track_mv_rms = 0.5256 0.01
* expect: missing sampled_mv_rms
* expect: missing input_mv_rms
.subckt level_shifter A Y YB VDDI VDDO VSS
by Y VSS v = v(A, VSS) > v(VDDI, VSS)/2 ? v(VDDO, VSS) : 0
byb YB VSS v = v(A, VSS) > v(VDDI, VSS)/2 ? 0 : v(VDDO, VSS)
.ends
.subckt bias VDDA VSS PD PDB VBP VBN VB
vbp VBP VSS 0.75
vbn VBN VSS 0.48
vb VB VSS 1.2
.ends
.subckt envelope_detector VDDA VSS RF_IN VB VBN INP INN
vinp INP VSS 0.3
vinn INN VSS 0.3
rrf RF_IN VSS 1meg noisy=0
.ends
.subckt trim_dac VSS VBN OUTP OUTN T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH SEARCHB
rvbn VBN VSS 1g noisy=0
.ends
.subckt sampler VDDA VSS OUTP OUTN SP SN CLK DECIDED LCLK
rsp OUTP SP 100 noisy=0
rsn OUTN SN 100 noisy=0
csp SP VSS 10f
csn SN VSS 10f
tclk CLK VSS lclk_late VSS z0=50 td=4n
rclk lclk_late VSS 50
blclk LCLK VSS v = v(lclk_late, VSS)
.ends
.subckt sky130_fd_pr__res_high_po a b c W=1 L=1
r1 a b {350*L/W}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b W=1 L=1 MF=1
c1 a b {2f*W*L*MF}
.ends
.subckt gain_stage VDDA VSS INP INN OUTP OUTN VBP
bop OUTP VSS v = v(INP, VSS)
bon OUTN VSS v = v(INN, VSS)
.ends
.subckt preamp VDDA VSS INP INN OUTP OUTN VBP
rip INP ip 10k
cip ip VSS 30f
rin INN in 10k
cin in VSS 30f
bop OUTP VSS v = 0.47 + v(ip, in)
bon OUTN VSS v = 0.47 - v(ip, in)
.ends
.subckt latch VDDA VSS SP SN LCLK PD DOUT_A DECIDED
voffset SP spo 0
bout DOUT_A VSS v = v(spo, SN) > 0 ? v(VDDA, VSS) : 0
bdec DECIDED VSS v = v(LCLK, VSS)
tmid LCLK VSS lclk_late VSS z0=50 td=1.5n
rmid lclk_late VSS 50
bdn dn VSS v = v(lclk_late, VSS)/2
bdp dp VSS v = v(lclk_late, VSS)/2
.ends
