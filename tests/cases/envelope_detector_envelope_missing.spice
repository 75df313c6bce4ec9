* No detector at all for the envelope measurement: INP and INN are left to the loads alone
* bench: envelope_detector_envelope
* expect: missing envelope_mv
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
.ends
