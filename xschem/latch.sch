v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input StrongARM latch, NOR SR latch, decided flag} -400 -400 0 0 0.3 0.3 {}
T {SP above SN raises DP, which sets Q, so DOUT_A = 1 when SP was above SN.} -400 -360 0 0 0.2 0.2 {}
T {DN and DP reset low while LCLK is low, which a NOR latch reads as hold. PD forces Q and DOUT_A low.} -400 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=SP}
C {devices/ipin.sym} -400 -200 0 0 {name=p4 lab=SN}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=LCLK}
C {devices/ipin.sym} -400 -160 0 0 {name=p6 lab=PD}
C {devices/opin.sym} -400 -140 0 0 {name=p7 lab=DOUT_A}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=DECIDED}
T {LCLKB drives the tail and four resets} -120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=LCLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=LCLKB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MCKN L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=LCLKB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=LCLK}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MTL L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=LCLKB}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l11 lab=TL}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDDA}
T {tail W=2 L=0.5: leaks only pA when off at 70 C, and decides 1 mV held by the drawn sampler in 11.3 ns at slow_cold, 5.2 ns at fast_hot (drawn, benches/latch_decide.sp)} 350 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MI1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=TL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=SP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=X1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MI2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=TL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=SN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=X2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=VDDA}
T {MI1, MI2 low-Vt W*L 1 um2: about 8 mV latch offset, 1 mV at the input, and a small sampled node} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MC1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l21 lab=X1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l22 lab=DP}
C {devices/lab_pin.sym} 220 130 0 1 {name=l23 lab=DN}
C {devices/lab_pin.sym} 220 100 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MC2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l25 lab=X2}
C {devices/lab_pin.sym} 380 100 0 0 {name=l26 lab=DN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l27 lab=DP}
C {devices/lab_pin.sym} 420 100 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l29 lab=DN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=DP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l33 lab=DP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=DN}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 lab=VSS}
T {cross-coupled pairs at L=0.5: regeneration in a few ns, little load, low leakage} 450 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MR1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=DN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=LCLKB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l41 lab=DP}
C {devices/lab_pin.sym} 680 200 0 0 {name=l42 lab=LCLKB}
C {devices/lab_pin.sym} 720 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MR3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l45 lab=X1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=LCLKB}
C {devices/lab_pin.sym} 820 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MR4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l49 lab=X2}
C {devices/lab_pin.sym} 880 200 0 0 {name=l50 lab=LCLKB}
C {devices/lab_pin.sym} 920 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l52 lab=VSS}
T {resets, minimum width at L=0.5} 600 260 0 0 0.2 0.2 {}
T {Q = not (DN or PD or QB)} -20 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MQP1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l54 lab=PD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l55 lab=QA}
C {devices/lab_pin.sym} 20 400 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MQP2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l57 lab=QA}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 lab=DNS}
C {devices/lab_pin.sym} 20 530 0 1 {name=l59 lab=QC}
C {devices/lab_pin.sym} 20 500 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MQP3 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 lab=QC}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=QB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 lab=Q}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MQN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l65 lab=Q}
C {devices/lab_pin.sym} 180 600 0 0 {name=l66 lab=DNS}
C {devices/lab_pin.sym} 220 630 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MQN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 lab=PD}
C {devices/lab_pin.sym} 320 630 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MQN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 380 600 0 0 {name=l74 lab=QB}
C {devices/lab_pin.sym} 420 630 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l76 lab=VSS}
T {QB = not (DP or Q)} 580 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MQBP1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 lab=DPS}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 lab=QBA}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MQBP2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l81 lab=QBA}
C {devices/lab_pin.sym} 580 500 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 620 530 0 1 {name=l83 lab=QB}
C {devices/lab_pin.sym} 620 500 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MQBN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l85 lab=QB}
C {devices/lab_pin.sym} 780 500 0 0 {name=l86 lab=DPS}
C {devices/lab_pin.sym} 820 530 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 820 500 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MQBN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l89 lab=QB}
C {devices/lab_pin.sym} 880 500 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 920 530 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l92 lab=VSS}
T {output buffer, DOUT_A drives the level shifter} 1080 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MOP1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l94 lab=Q}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l95 lab=QI}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MON1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l97 lab=QI}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MOP2 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l102 lab=QI}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l103 lab=DOUT_A}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MON2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l105 lab=DOUT_A}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l106 lab=QI}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l108 lab=VSS}
T {DECIDED = DN or DP} -20 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MDP1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} -20 800 0 0 {name=l110 lab=DPS}
C {devices/lab_pin.sym} 20 830 0 1 {name=l111 lab=NDA}
C {devices/lab_pin.sym} 20 800 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MDP2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l113 lab=NDA}
C {devices/lab_pin.sym} -20 900 0 0 {name=l114 lab=DNS}
C {devices/lab_pin.sym} 20 930 0 1 {name=l115 lab=ND}
C {devices/lab_pin.sym} 20 900 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MDN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l117 lab=ND}
C {devices/lab_pin.sym} 180 900 0 0 {name=l118 lab=DPS}
C {devices/lab_pin.sym} 220 930 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MDN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l121 lab=ND}
C {devices/lab_pin.sym} 280 900 0 0 {name=l122 lab=DNS}
C {devices/lab_pin.sym} 320 930 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 320 900 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MDIP L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 480 800 0 0 {name=l126 lab=ND}
C {devices/lab_pin.sym} 520 830 0 1 {name=l127 lab=DECIDED}
C {devices/lab_pin.sym} 520 800 0 1 {name=l128 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MDIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l129 lab=DECIDED}
C {devices/lab_pin.sym} 480 900 0 0 {name=l130 lab=ND}
C {devices/lab_pin.sym} 520 930 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 520 900 0 1 {name=l132 lab=VSS}
T {logic gates: minimum width, L=0.5 for leakage in power-down} 480 730 0 0 0.2 0.2 {}
T {buffers: DN and DP each drive one identical inverter, so both regeneration nodes see the same load whatever the SR latch holds} 1500 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MBN1P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=lbbn193 lab=VDDA}
C {devices/lab_pin.sym} 1580 800 0 0 {name=lbbn194 lab=DN}
C {devices/lab_pin.sym} 1620 830 0 1 {name=lbbn195 lab=DNI}
C {devices/lab_pin.sym} 1620 800 0 1 {name=lbbn196 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MBN1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=lbbn197 lab=DNI}
C {devices/lab_pin.sym} 1580 900 0 0 {name=lbbn198 lab=DN}
C {devices/lab_pin.sym} 1620 930 0 1 {name=lbbn199 lab=VSS}
C {devices/lab_pin.sym} 1620 900 0 1 {name=lbbn1100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MBN2P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=lbbn293 lab=VDDA}
C {devices/lab_pin.sym} 1780 800 0 0 {name=lbbn294 lab=DNI}
C {devices/lab_pin.sym} 1820 830 0 1 {name=lbbn295 lab=DNS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=lbbn296 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MBN2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=lbbn297 lab=DNS}
C {devices/lab_pin.sym} 1780 900 0 0 {name=lbbn298 lab=DNI}
C {devices/lab_pin.sym} 1820 930 0 1 {name=lbbn299 lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 1 {name=lbbn2100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MBP1P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=lbbp193 lab=VDDA}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=lbbp194 lab=DP}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=lbbp195 lab=DPI}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=lbbp196 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MBP1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=lbbp197 lab=DPI}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lbbp198 lab=DP}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=lbbp199 lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=lbbp1100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MBP2P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=lbbp293 lab=VDDA}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=lbbp294 lab=DPI}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=lbbp295 lab=DPS}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=lbbp296 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MBP2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=lbbp297 lab=DPS}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=lbbp298 lab=DPI}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=lbbp299 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=lbbp2100 lab=VSS}
T {dummies at the ends of the drawn rows, tied off: each W=1 pfet dummy shares the outer X1 or X2 strip, gate and other side on VDDA;} 2400 -160 0 0 0.2 0.2 {}
T {each low-Vt dummy has its gate on VDDA and its outer strip on TL, because with VDDA across it a low-Vt pfet at Vgs=0 leaks 43 nA} 2400 -140 0 0 0.2 0.2 {}
T {(ff, 70 C) into X1 or X2, which the resets hold at VSS in power-down; the nfet dummies next to MN1 and MN2 are shorted to VSS} 2400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MDUI1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=ldum1 lab=TL}
C {devices/lab_pin.sym} 2380 0 0 0 {name=ldum2 lab=VDDA}
C {devices/lab_pin.sym} 2420 30 0 1 {name=ldum3 lab=X1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=ldum4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MDUI2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=ldum5 lab=TL}
C {devices/lab_pin.sym} 2580 0 0 0 {name=ldum6 lab=VDDA}
C {devices/lab_pin.sym} 2620 30 0 1 {name=ldum7 lab=X2}
C {devices/lab_pin.sym} 2620 0 0 1 {name=ldum8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MDUC1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=ldum9 lab=VDDA}
C {devices/lab_pin.sym} 2780 0 0 0 {name=ldum10 lab=VDDA}
C {devices/lab_pin.sym} 2820 30 0 1 {name=ldum11 lab=X1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=ldum12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MDUC2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=ldum13 lab=VDDA}
C {devices/lab_pin.sym} 2980 0 0 0 {name=ldum14 lab=VDDA}
C {devices/lab_pin.sym} 3020 30 0 1 {name=ldum15 lab=X2}
C {devices/lab_pin.sym} 3020 0 0 1 {name=ldum16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MDUN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=ldum17 lab=VSS}
C {devices/lab_pin.sym} 3180 0 0 0 {name=ldum18 lab=VSS}
C {devices/lab_pin.sym} 3220 30 0 1 {name=ldum19 lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=ldum20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MDUN2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=ldum21 lab=VSS}
C {devices/lab_pin.sym} 3380 0 0 0 {name=ldum22 lab=VSS}
C {devices/lab_pin.sym} 3420 30 0 1 {name=ldum23 lab=VSS}
C {devices/lab_pin.sym} 3420 0 0 1 {name=ldum24 lab=VSS}
