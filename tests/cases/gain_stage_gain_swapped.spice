* Stand-in second stage for the gain_stage_gain measurement: outputs swapped, so the gain is negative
* bench: gain_stage_gain
* expect: gain = -7.5 0.001
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends

.subckt gain_stage VDDA VSS INP INN OUTP OUTN VBP
ep OUTN VSS vol = '0.48 + 3.75*(v(INP) - v(INN))'
en OUTP VSS vol = '0.48 - 3.75*(v(INP) - v(INN))'
.ends
