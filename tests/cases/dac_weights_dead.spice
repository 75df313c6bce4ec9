* Stand-in trim DAC for the dac_weights measurement: no current at all, which must print no figure
* bench: dac_weights
* expect: missing worst_error_lsb
* expect: missing lsb_na
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends

.subckt trim_dac VSS VBN OUTP OUTN T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH SEARCHB
bp0 OUTP VSS i = v(T0) > 0.9 ? 0*10n : 0
bn0 OUTN VSS i = v(T0B) > 0.9 ? 0*10n : 0
bp1 OUTP VSS i = v(T1) > 0.9 ? 0*10n : 0
bn1 OUTN VSS i = v(T1B) > 0.9 ? 0*10n : 0
bp2 OUTP VSS i = v(T2) > 0.9 ? 0*10n : 0
bn2 OUTN VSS i = v(T2B) > 0.9 ? 0*10n : 0
bp3 OUTP VSS i = v(T3) > 0.9 ? 0*10n : 0
bn3 OUTN VSS i = v(T3B) > 0.9 ? 0*10n : 0
bp4 OUTP VSS i = v(T4) > 0.9 ? 0*10n : 0
bn4 OUTN VSS i = v(T4B) > 0.9 ? 0*10n : 0
bp5 OUTP VSS i = v(T5) > 0.9 ? 0*10n : 0
bn5 OUTN VSS i = v(T5B) > 0.9 ? 0*10n : 0
bs OUTN VSS i = v(SEARCH) > 0.9 ? 0*10n : 0

.ends
