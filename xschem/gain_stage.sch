v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second preamplifier stage: PMOS pair, resistive loads, between the first stage and the sampler} -400 -520 0 0 0.3 0.3 {}
T {OUTP rises with INP: OUTP is the drain of M2, whose gate is INN} -400 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MT1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=lt1s lab=VDDA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=lt1g lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=lt1d lab=TAIL}
C {devices/lab_pin.sym} 20 -300 0 1 {name=lt1b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MT2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=lt2s lab=VDDA}
C {devices/lab_pin.sym} 80 -300 0 0 {name=lt2g lab=VBP}
C {devices/lab_pin.sym} 120 -270 0 1 {name=lt2d lab=TAIL}
C {devices/lab_pin.sym} 120 -300 0 1 {name=lt2b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=lt3s lab=VDDA}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lt3g lab=VBP}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lt3d lab=TAIL}
C {devices/lab_pin.sym} 220 -300 0 1 {name=lt3b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MT4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=lt4s lab=VDDA}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lt4g lab=VBP}
C {devices/lab_pin.sym} 320 -270 0 1 {name=lt4d lab=TAIL}
C {devices/lab_pin.sym} 320 -300 0 1 {name=lt4b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MT5 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=lt5s lab=VDDA}
C {devices/lab_pin.sym} 380 -300 0 0 {name=lt5g lab=VBP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=lt5d lab=TAIL}
C {devices/lab_pin.sym} 420 -300 0 1 {name=lt5b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MT6 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=lt6s lab=VDDA}
C {devices/lab_pin.sym} 480 -300 0 0 {name=lt6g lab=VBP}
C {devices/lab_pin.sym} 520 -270 0 1 {name=lt6d lab=TAIL}
C {devices/lab_pin.sym} 520 -300 0 1 {name=lt6b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MT7 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=lt7s lab=VDDA}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lt7g lab=VBP}
C {devices/lab_pin.sym} 620 -270 0 1 {name=lt7d lab=TAIL}
C {devices/lab_pin.sym} 620 -300 0 1 {name=lt7b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MT8 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=lt8s lab=VDDA}
C {devices/lab_pin.sym} 680 -300 0 0 {name=lt8g lab=VBP}
C {devices/lab_pin.sym} 720 -270 0 1 {name=lt8d lab=TAIL}
C {devices/lab_pin.sym} 720 -300 0 1 {name=lt8b lab=VDDA}
T {tail: 8 VBP units (W=2 L=2) for 2 uA, each its own nf=1 instance in the bias unit's model bin} 0 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=M1 L=1 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M2 L=1 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l12 lab=TAIL}
T {M1, M2: the first stage's gain of 8 divides this pair's offset, so W*L 10 um2 is enough} -200 -100 0 0 0.2 0.2 {}
T {body on TAIL, as in the first stage} -200 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=RN1 W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} -300 30 0 0 {name=l14 lab=NN1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 100 0 0 {name=RN2 W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 70 0 0 {name=l16 lab=NN1}
C {devices/lab_pin.sym} -300 130 0 0 {name=l17 lab=NN2}
C {devices/lab_pin.sym} -320 100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 200 0 0 {name=RN3 W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 170 0 0 {name=l19 lab=NN2}
C {devices/lab_pin.sym} -300 230 0 0 {name=l20 lab=NN3}
C {devices/lab_pin.sym} -320 200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 300 0 0 {name=RN4 W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 270 0 0 {name=l22 lab=NN3}
C {devices/lab_pin.sym} -300 330 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -320 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RP1 W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l26 lab=NP1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=RP2 W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l28 lab=NP1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l29 lab=NP2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RP3 W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l31 lab=NP2}
C {devices/lab_pin.sym} 300 230 0 0 {name=l32 lab=NP3}
C {devices/lab_pin.sym} 280 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=RP4 W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l34 lab=NP3}
C {devices/lab_pin.sym} 300 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l36 lab=VSS}
T {loads: 4 x 125 kOhm in series. At 1 uA a side the outputs sit near 0.5 V, as the first stage's did,} -200 380 0 0 0.2 0.2 {}
T {so the sampler and latch see their old common mode, and gm/Id of 17 /V gives a gain of about 8} -200 400 0 0 0.2 0.2 {}
T {Dummies at the ends of each drawn row, every terminal tied to one net so that they carry no current:} 800 180 0 0 0.2 0.2 {}
T {pair fingers W=2.5 L=1 on TAIL, tail units W=2 L=2 on VDDA, load bars W=0.35 L=124 on VSS} 800 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MDP1 L=1 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=ld1 lab=TAIL}
C {devices/lab_pin.sym} 780 300 0 0 {name=ld2 lab=TAIL}
C {devices/lab_pin.sym} 820 330 0 1 {name=ld3 lab=TAIL}
C {devices/lab_pin.sym} 820 300 0 1 {name=ld4 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MDP2 L=1 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=ld5 lab=TAIL}
C {devices/lab_pin.sym} 880 300 0 0 {name=ld6 lab=TAIL}
C {devices/lab_pin.sym} 920 330 0 1 {name=ld7 lab=TAIL}
C {devices/lab_pin.sym} 920 300 0 1 {name=ld8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MDT1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=ld9 lab=VDDA}
C {devices/lab_pin.sym} 980 300 0 0 {name=ld10 lab=VDDA}
C {devices/lab_pin.sym} 1020 330 0 1 {name=ld11 lab=VDDA}
C {devices/lab_pin.sym} 1020 300 0 1 {name=ld12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MDT2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=ld13 lab=VDDA}
C {devices/lab_pin.sym} 1080 300 0 0 {name=ld14 lab=VDDA}
C {devices/lab_pin.sym} 1120 330 0 1 {name=ld15 lab=VDDA}
C {devices/lab_pin.sym} 1120 300 0 1 {name=ld16 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RDN W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=ld17 lab=VSS}
C {devices/lab_pin.sym} 1200 330 0 0 {name=ld18 lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=ld19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=RDP W=0.35 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=ld20 lab=VSS}
C {devices/lab_pin.sym} 1300 330 0 0 {name=ld21 lab=VSS}
C {devices/lab_pin.sym} 1280 300 0 0 {name=ld22 lab=VSS}
