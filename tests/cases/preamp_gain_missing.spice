* No preamplifier at all for the preamp_gain measurement, which must print no figure
* bench: preamp_gain
* expect: missing gain
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends
.subckt trim_dac VSS VBN OUTP OUTN T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH SEARCHB
.ends
