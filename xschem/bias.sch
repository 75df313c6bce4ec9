v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weak-inversion beta multiplier, K = 4, with start-up, power-down and VB} -900 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1100 -520 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -1100 -480 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1100 -440 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -1100 -400 0 0 {name=p4 lab=PDB}
C {devices/opin.sym} -1000 -520 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -1000 -480 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} -1000 -440 0 0 {name=p7 lab=VB}
T {core} -340 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MP1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l3 lab=VBNC}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l4 lab=VDDA}
T {one VBP unit} -260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDDA}
T {VBP diode is the 2/2 unit itself at 250 nA} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MN1 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l9 lab=VBNC}
C {devices/lab_pin.sym} -320 0 0 0 {name=l10 lab=VBNC}
C {devices/lab_pin.sym} -280 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -280 0 0 1 {name=l12 lab=VSS}
T {W/L 8 keeps 250 nA in weak inversion} -260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2 L=2 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=VBP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=VBNC}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=NR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
T {K = 4, sixteen fingers of the MN1 finger} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 120 0 0 {name=R1A W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l17 lab=NR}
C {devices/lab_pin.sym} 20 150 0 1 {name=l18 lab=NR1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 240 0 0 {name=R1B W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 210 0 1 {name=l20 lab=NR1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 0 240 0 0 {name=l22 lab=VSS}
T {190 kOhm sets 250 nA from 47 mV} 60 170 0 0 0.2 0.2 {}
T {VBN line} 260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP3 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l24 lab=VBP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l26 lab=VDDA}
T {four units, 1 uA into the diode} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN3 L=6 W=1.5 nf=1 mult=72
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l27 lab=VBN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l30 lab=VSS}
T {72 copies of the 1.5/6 unit at 14 nA. The DAC outputs collapse under a 300 mV input and kick this line, so it runs at 1 uA to recover within a clock. The copies share one mismatch draw, which only scales the DAC step} 340 40 0 0 0.2 0.2 {}
T {VB generator} 560 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l32 lab=VBP}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l33 lab=VB}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l34 lab=VDDA}
T {four units, 1 uA, so VB settles in a few us into the detector's gate feeds} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN4 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l35 lab=VB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l36 lab=VB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l37 lab=NS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l38 lab=VSS}
T {copy of the detector follower, so its source tracks NS} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 120 0 0 {name=R2A W=0.35 L=72.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 90 0 1 {name=l39 lab=NS}
C {devices/lab_pin.sym} 620 150 0 1 {name=l40 lab=NS1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 240 0 0 {name=R2B W=0.35 L=72.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 210 0 1 {name=l42 lab=NS1}
C {devices/lab_pin.sym} 620 270 0 1 {name=l43 lab=NS2}
C {devices/lab_pin.sym} 600 240 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 360 0 0 {name=R2C W=0.35 L=72.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l45 lab=NS2}
C {devices/lab_pin.sym} 620 390 0 1 {name=l46 lab=NS3}
C {devices/lab_pin.sym} 600 360 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 480 0 0 {name=R2D W=0.35 L=72.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 450 0 1 {name=l48 lab=NS3}
C {devices/lab_pin.sym} 620 510 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 600 480 0 0 {name=l50 lab=VSS}
T {290 kOhm, 1.5 times the core resistor, puts NS at 0.29 V (PTAT). The detector runs its follower at about} 660 300 0 0 0.2 0.2 {}
T {1.2 times this current, so its outputs sit near 0.28 V} 660 320 0 0 0.2 0.2 {}
T {start-up} -740 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=MS4 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -680 -230 0 1 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l52 lab=PDB}
C {devices/lab_pin.sym} -680 -170 0 1 {name=l53 lab=XS}
C {devices/lab_pin.sym} -680 -200 0 1 {name=l54 lab=VDDA}
T {precharges XS high in power-down} -660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 -200 0 0 {name=CS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -850 -230 0 0 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} -850 -170 0 0 {name=l56 lab=XS}
T {200 fF lifts XS with a supply ramp} -1000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=MS3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -680 -30 0 1 {name=l57 lab=XS}
C {devices/lab_pin.sym} -720 0 0 0 {name=l58 lab=VBNC}
C {devices/lab_pin.sym} -680 30 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -680 0 0 1 {name=l60 lab=VSS}
T {4/1 sinks 120 nA once the core runs, well above the ramp's 18 nA through CS} -900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=MS1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l61 lab=VBP}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l62 lab=XS}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l63 lab=NST}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 50 0 0 {name=MS2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -480 20 0 1 {name=l65 lab=NST}
C {devices/lab_pin.sym} -520 50 0 0 {name=l66 lab=PDB}
C {devices/lab_pin.sym} -480 80 0 1 {name=l67 lab=VBNC}
C {devices/lab_pin.sym} -480 50 0 1 {name=l68 lab=VSS}
T {MS1 and MS2 inject from VBP into VBNC until XS falls. MS2 opens the path in power-down} -560 110 0 0 0.2 0.2 {}
T {power-down} -340 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -450 0 0 {name=MD1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -480 0 1 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} -320 -450 0 0 {name=l70 lab=PDB}
C {devices/lab_pin.sym} -280 -420 0 1 {name=l71 lab=VBP}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=MD2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 1 {name=l73 lab=VBNC}
C {devices/lab_pin.sym} -320 400 0 0 {name=l74 lab=PD}
C {devices/lab_pin.sym} -280 430 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -280 400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MD3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l77 lab=VBN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 320 430 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MD4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l81 lab=VB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l82 lab=PD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l84 lab=VSS}
T {power-down switches 1/0.5, off-state leakage in the pA range at 70 C} -260 470 0 0 0.2 0.2 {}
