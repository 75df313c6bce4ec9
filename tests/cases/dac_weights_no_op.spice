* Stand-in trim DAC for the dac_weights measurement: a current that is not a number, so no operating point
* bench: dac_weights
* expect: missing worst_error_lsb

.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends

.subckt trim_dac VSS VBN OUTP OUTN T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH SEARCHB
bp0 OUTP VSS i = v(T0) > 0.9 ? 10n : 0
bn0 OUTN VSS i = v(T0B) > 0.9 ? 10n : 0
bnan OUTP VSS i = 1n*sqrt(v(VSS) - 1)
.ends
