v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-mixing source follower and its replica} -360 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -500 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -320 0 0 {name=p3 lab=RF_IN}
C {devices/ipin.sym} -500 -280 0 0 {name=p4 lab=VB}
C {devices/ipin.sym} -500 -240 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 900 -400 0 0 {name=p6 lab=INP}
C {devices/opin.sym} 900 -360 0 0 {name=p7 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -200 0 0 {name=CCP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 lab=RF_IN}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 lab=GP}
T {1 pF coupling, RF_IN sees nearly an open circuit} -400 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -60 -320 0 0 {name=RBP1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -60 -350 0 1 {name=l3 lab=VB}
C {devices/lab_pin.sym} -60 -290 0 1 {name=l4 lab=RP}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -60 -220 0 0 {name=RBP2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -60 -250 0 1 {name=l6 lab=RP}
C {devices/lab_pin.sym} -60 -190 0 1 {name=l7 lab=GP}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l8 lab=VSS}
T {2 x 250 kOhm gate bias, 0.5 us with the 1 pF} 20 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=MDP L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=GP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=INP}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=VSS}
T {10/2 thick oxide: at -10 dBm the gate swings 1.9 V about VB (0 V in power-down), beyond a 1.8 V oxide.} 60 -80 0 0 0.2 0.2 {}
T {20 um2 keeps the pair at about 2 mV sigma; a larger gate detunes the match} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MSP L=2 W=1.5 nf=1 mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l13 lab=INP}
C {devices/lab_pin.sym} -20 80 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 20 110 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 80 0 1 {name=l16 lab=VSS}
T {48 units of 1.5/2 on VBN, about 1.2 uA. The follower is off when a carrier stops, so this sink alone} 60 120 0 0 0.2 0.2 {}
T {discharges the 2 pF output: 0.35 V back within 0.5 mV in 1.1 us at slow_cold. L=2 keeps VBN lighter than 1.5/6 units} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 80 0 0 {name=CFP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 50 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 200 110 0 0 {name=l18 lab=VSS}
T {1 pF filter} 220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CCN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l20 lab=GN}
T {replica gate cap goes to VSS} 280 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -320 0 0 {name=RBN1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -350 0 1 {name=l21 lab=VB}
C {devices/lab_pin.sym} 540 -290 0 1 {name=l22 lab=RN}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -220 0 0 {name=RBN2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l24 lab=RN}
C {devices/lab_pin.sym} 540 -190 0 1 {name=l25 lab=GN}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -60 0 0 {name=MDN L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l28 lab=GN}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=INN}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MSN L=2 W=1.5 nf=1 mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 50 0 1 {name=l31 lab=INN}
C {devices/lab_pin.sym} 580 80 0 0 {name=l32 lab=VBN}
C {devices/lab_pin.sym} 620 110 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 620 80 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 80 0 0 {name=CFN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 50 0 0 {name=l35 lab=INN}
C {devices/lab_pin.sym} 800 110 0 0 {name=l36 lab=VSS}
T {replica, device for device} 660 -80 0 0 0.2 0.2 {}
