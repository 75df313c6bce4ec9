v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling switches, equaliser and their phases} -400 -300 0 0 0.3 0.3 {}
T {CLK rises: PHI falls at once and opens the switches, LCLK follows through the delay line (3.4 ns typical, 4.2 ns drawn).} -400 -260 0 0 0.2 0.2 {}
T {DECIDED rises: EQ shorts SP and SN, so the next sample starts without memory.} -400 -240 0 0 0.2 0.2 {}
T {CLK falls: LCLK falls and the latch resets, DECIDED and EQ fall, and PHI closes the switches} -400 -220 0 0 0.2 0.2 {}
T {only once EQ and the delayed clock are both low.} -400 -200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -400 -60 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} -400 -20 0 0 {name=p6 lab=SN}
C {devices/ipin.sym} -400 0 0 0 {name=p7 lab=CLK}
C {devices/ipin.sym} -400 20 0 0 {name=p8 lab=DECIDED}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=LCLK}
T {delay line: L=1 inverters into 24 fF MIM, two stages, so LCLK fires 2.6 to 4.8 ns after the switches open (3.2 to 5.9 ns drawn, benches/sampler_hold.sp)} -20 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD1P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=DA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MD1N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=DA}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CD1 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 0 {name=l9 lab=DA}
C {devices/lab_pin.sym} 100 130 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MD2P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=DA}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=DB}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MD2N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l15 lab=DB}
C {devices/lab_pin.sym} 280 100 0 0 {name=l16 lab=DA}
C {devices/lab_pin.sym} 320 130 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CD2 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l19 lab=DB}
C {devices/lab_pin.sym} 400 130 0 0 {name=l20 lab=VSS}
T {restoring inverters, minimum width and L=0.5 to keep power-down leakage in the pA range at 70 C} 580 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MD3P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=DB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=CLKDB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD3N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l25 lab=CLKDB}
C {devices/lab_pin.sym} 580 100 0 0 {name=l26 lab=DB}
C {devices/lab_pin.sym} 620 130 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MD4P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=CLKDB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 lab=CLKD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MD4N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l33 lab=CLKD}
C {devices/lab_pin.sym} 780 100 0 0 {name=l34 lab=CLKDB}
C {devices/lab_pin.sym} 820 130 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l36 lab=VSS}
T {LCLK = CLK and CLKD} 980 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MA1P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=NL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MA2P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=CLKD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 lab=NL}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MA1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l45 lab=NL}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l46 lab=CLK}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l47 lab=NA}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MA2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l49 lab=NA}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l50 lab=CLKD}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MLP L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l54 lab=NL}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l55 lab=LCLK}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MLN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l57 lab=LCLK}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l58 lab=NL}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l60 lab=VSS}
T {PHI = not (CLK or CLKD or EQ), the switch gate} -20 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l62 lab=CLK}
C {devices/lab_pin.sym} 20 430 0 1 {name=l63 lab=NP1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l65 lab=NP1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l66 lab=CLKD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l67 lab=NP2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l69 lab=NP2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l70 lab=EQ}
C {devices/lab_pin.sym} 20 630 0 1 {name=l71 lab=PHI}
C {devices/lab_pin.sym} 20 600 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l73 lab=PHI}
C {devices/lab_pin.sym} 180 500 0 0 {name=l74 lab=CLK}
C {devices/lab_pin.sym} 220 530 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l77 lab=PHI}
C {devices/lab_pin.sym} 280 500 0 0 {name=l78 lab=CLKD}
C {devices/lab_pin.sym} 320 530 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l81 lab=PHI}
C {devices/lab_pin.sym} 380 500 0 0 {name=l82 lab=EQ}
C {devices/lab_pin.sym} 420 530 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l84 lab=VSS}
T {PHIB drives the dummies} 580 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MBP L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 580 400 0 0 {name=l86 lab=PHI}
C {devices/lab_pin.sym} 620 430 0 1 {name=l87 lab=PHIB}
C {devices/lab_pin.sym} 620 400 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MBN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l89 lab=PHIB}
C {devices/lab_pin.sym} 580 500 0 0 {name=l90 lab=PHI}
C {devices/lab_pin.sym} 620 530 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 1 {name=l92 lab=VSS}
T {EQ follows DECIDED} 780 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=ME1P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 780 400 0 0 {name=l94 lab=DECIDED}
C {devices/lab_pin.sym} 820 430 0 1 {name=l95 lab=EQB}
C {devices/lab_pin.sym} 820 400 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=ME1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l97 lab=EQB}
C {devices/lab_pin.sym} 780 500 0 0 {name=l98 lab=DECIDED}
C {devices/lab_pin.sym} 820 530 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 820 500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=ME2P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 980 400 0 0 {name=l102 lab=EQB}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l103 lab=EQ}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=ME2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l105 lab=EQ}
C {devices/lab_pin.sym} 980 500 0 0 {name=l106 lab=EQB}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l108 lab=VSS}
T {switches W=0.84 as two 0.42 fingers, dummies one finger (half size, gate on PHIB)} -20 730 0 0 0.2 0.2 {}
T {small devices keep the sampled node near 15 fF} -20 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MSP L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l109 lab=OUTP}
C {devices/lab_pin.sym} -20 850 0 0 {name=l110 lab=PHI}
C {devices/lab_pin.sym} 20 880 0 1 {name=l111 lab=SP}
C {devices/lab_pin.sym} 20 850 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=MDP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 1 {name=l113 lab=SP}
C {devices/lab_pin.sym} 180 850 0 0 {name=l114 lab=PHIB}
C {devices/lab_pin.sym} 220 880 0 1 {name=l115 lab=SP}
C {devices/lab_pin.sym} 220 850 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MSN L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 820 0 1 {name=l117 lab=OUTN}
C {devices/lab_pin.sym} 380 850 0 0 {name=l118 lab=PHI}
C {devices/lab_pin.sym} 420 880 0 1 {name=l119 lab=SN}
C {devices/lab_pin.sym} 420 850 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 1 {name=l121 lab=SN}
C {devices/lab_pin.sym} 580 850 0 0 {name=l122 lab=PHIB}
C {devices/lab_pin.sym} 620 880 0 1 {name=l123 lab=SN}
C {devices/lab_pin.sym} 620 850 0 1 {name=l124 lab=VSS}
T {equaliser, minimum size} 780 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 820 0 1 {name=l125 lab=SP}
C {devices/lab_pin.sym} 780 850 0 0 {name=l126 lab=EQ}
C {devices/lab_pin.sym} 820 880 0 1 {name=l127 lab=SN}
C {devices/lab_pin.sym} 820 850 0 1 {name=l128 lab=VSS}
