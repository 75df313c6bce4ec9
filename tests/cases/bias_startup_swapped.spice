* Stand-in bias with PD and PDB swapped: the unit runs in power-down and stops at the release
* bench: bias_startup
* expect: missing settle_us
* expect: missing unit_na
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
bsource s d i = {W*0.5u} * max(v(s, g) - 0.8, 0)
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
rleak d s 1g
.ends
.subckt sky130_fd_pr__res_high_po p m b W=1 L=1
rbar p m {L / W * 320}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
cplate c0 c1 {W * L * 2f}
.ends

.subckt bias VDDA VSS PD PDB VBP VBN VB
bon on VSS v = v(PDB, VSS) < 0.9 ? 1 : 0
ron on settle 2meg
csettle settle VSS 1p
bvbp VBP VSS v = v(VDDA, VSS) - 0.8 - 0.25 * v(settle, VSS)
rvbn VBN VSS 1meg
rvb VB VSS 1meg
.ends
