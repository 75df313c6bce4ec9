v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled level shifter, no static path in either state} -360 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -140 0 0 {name=p1 lab=A}
C {devices/opin.sym} 760 -140 0 0 {name=p2 lab=Y}
C {devices/opin.sym} 760 -100 0 0 {name=p3 lab=YB}
C {devices/iopin.sym} -500 -100 0 0 {name=p4 lab=VDDI}
C {devices/iopin.sym} -500 -60 0 0 {name=p5 lab=VDDO}
C {devices/iopin.sym} -500 -20 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -60 0 0 {name=MPI L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 1 {name=l1 lab=VDDI}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l3 lab=AB}
C {devices/lab_pin.sym} -280 -60 0 1 {name=l4 lab=VDDI}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=MNI L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 1 {name=l5 lab=AB}
C {devices/lab_pin.sym} -320 60 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} -280 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 60 0 1 {name=l8 lab=VSS}
T {input inverter on VDDI, L 0.5 for low leakage, PMOS twice as wide for even edges} -440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -100 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -40 -130 0 1 {name=l9 lab=VDDO}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} -40 -70 0 1 {name=l11 lab=XB}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l12 lab=VDDO}
C {sky130_fd_pr/pfet_01v8.sym} 140 -100 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l13 lab=VDDO}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l14 lab=XB}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l15 lab=X}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l16 lab=VDDO}
T {weak 0.42/1 loads, so the pull-down wins at VDDI 1.7 V against VDDO 1.9 V} -100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 100 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -40 70 0 1 {name=l17 lab=XB}
C {devices/lab_pin.sym} -80 100 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} -40 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -40 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 100 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 70 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 120 100 0 0 {name=l22 lab=AB}
C {devices/lab_pin.sym} 160 130 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 160 100 0 1 {name=l24 lab=VSS}
T {pull-downs 1/0.5, 2.4 times the load width} -100 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPO1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l25 lab=VDDO}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l26 lab=XB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l27 lab=Y}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l28 lab=VDDO}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNO1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l29 lab=Y}
C {devices/lab_pin.sym} 380 60 0 0 {name=l30 lab=XB}
C {devices/lab_pin.sym} 420 90 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPO2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l33 lab=VDDO}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l35 lab=YB}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l36 lab=VDDO}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MNO2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l37 lab=YB}
C {devices/lab_pin.sym} 580 60 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l40 lab=VSS}
T {output inverters on VDDO, L 0.5 for low leakage, PMOS twice as wide for even edges} 360 140 0 0 0.2 0.2 {}
