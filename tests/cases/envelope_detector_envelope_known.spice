* Stand-in detector for the envelope measurement: INP rises 12 mV above INN with a 100 ns pole
* bench: envelope_detector_envelope
* expect: envelope_mv = 12 0.05
* expect: idle_mv = 0 0.001
* expect: cin_ff = 38 0.5
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b W=1 L=1
rbody r0 r1 70k
.ends

.subckt envelope_detector VDDA VSS RF_IN VB VBN INP INN
cin RF_IN VSS 38f
ep INP VSS vol = '0.28 + 0.012*(1 - exp(-time/100n))'
en INN VSS vol = '0.28'
.ends
