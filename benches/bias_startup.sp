* bias_startup: the bias alone released from power-down into its next stages' loads

.param trelease=5u tstop=40u tedge=2n
.csparam trelease={trelease} tstop={tstop}

vdda vdda 0 {vdd}

* PD and PDB at VDDA levels with real edges, each through 10 kOhm, the order of the
* level shifter's output inverters
vpd pd_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
vpdb pdb_src 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
rpd pd_src pd 10k
rpdb pdb_src pdb 10k

xbias vdda 0 pd pdb vbp vbn vb bias

* VBP: the sensed unit, the preamp's tail of 16 units and the second stage's of 8, each
* drain near 0.6 V as in the tails, and the wire between blocks
XMunit unit vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vunit unit unit_load 0
runit unit_load 0 2.4meg
XMpreamp preamp_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=32 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
rpreamp preamp_tail 0 150k
XMgain gain_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=16 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
rgain gain_tail 0 300k
cw_vbp vbp 0 10f

* VBN: the trim DAC's 72 units of 1.5/12 at the preamp's outputs and the detector's 96
* units of 1.5/2 at its outputs
vdac dac 0 0.43
XMdac dac vbn 0 0 sky130_fd_pr__nfet_01v8 L=12 W=108 nf=72 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vdetector detector 0 0.28
XMdetector detector vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=144 nf=96 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
cw_vbn vbn 0 10f

* VB: the detector's two gate feeds, 2 x 250 um bars each into its coupling capacitor
XRp1 rp vb 0 sky130_fd_pr__res_high_po W=0.35 L=250
XRp2 gp rp 0 sky130_fd_pr__res_high_po W=0.35 L=250
XCp 0 gp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XRn1 rn vb 0 sky130_fd_pr__res_high_po W=0.35 L=250
XRn2 gn rn 0 sky130_fd_pr__res_high_po W=0.35 L=250
XCn 0 gn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
cw_vb vb 0 5f

.option method=gear

.control
set num_threads=1
save i(vunit) v(vbp) v(vbn) v(vb)
tran 10n 40u 0 50n
.endc

.include $ROOT/benches/include/bias_startup_measure.sp
.end
