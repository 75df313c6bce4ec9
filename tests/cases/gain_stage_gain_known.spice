* Stand-in second stage for the gain_stage_gain measurement: gain 7.5 about 0.48 V
* bench: gain_stage_gain
* expect: gain = 7.5 0.001
* expect: output_cm_mv = 480 0.01
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends

.subckt gain_stage VDDA VSS INP INN OUTP OUTN VBP
ep OUTP VSS vol = '0.48 + 3.75*(v(INP) - v(INN))'
en OUTN VSS vol = '0.48 - 3.75*(v(INP) - v(INN))'
.ends
