* Stand-in preamplifier and DAC for the model bench: gain 8, 0.25 mV a code, 1 MHz pole
* bench: model/preamp
* expect: gain = 8 0.01
* expect: offset_mv = 0.1 0.002
* expect: step_mv = 0.25 0.002
* expect: search_mv = -0.125 0.002
* expect: pole_ns = 159.2 2
* expect: wake_ns = 389 10
.subckt bias VDDA VSS PD PDB VBP VBN VB
bn drive VSS v = '0.5 * (1 - v(PD) / 1.8)'
rn drive VBN 1meg
cn VBN VSS 0.1p
vp VBP VSS 1.2
vb VB VSS 0.9
.ends
.subckt envelope_detector VDDA VSS RF_IN VB VBN INP INN
vp INP_DC VSS 0.3
rpd INP_DC INP 100k
vn INN VSS 0.3
.ends
.subckt preamp VDDA VSS INP INN OUTP OUTN VBP
ep driveP VSS vol = '0.43 + 4*(v(INP) - v(INN) + 0.1m)'
en driveN VSS vol = '0.43 - 4*(v(INP) - v(INN) + 0.1m)'
rp driveP OUTP 100k
rn driveN OUTN 100k
cp OUTP VSS 1.5915p
cn OUTN VSS 1.5915p
.ends
.subckt trim_dac VSS VBN OUTP OUTN T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH SEARCHB
bp OUTP VSS i = '10n * v(VBN) / 0.5 * (v(T0) + 2*v(T1) + 4*v(T2) + 8*v(T3) + 16*v(T4) + 32*v(T5)) / 1.8'
bn OUTN VSS i = '10n * v(VBN) / 0.5 * (v(T0B) + 2*v(T1B) + 4*v(T2B) + 8*v(T3B) + 16*v(T4B) + 32*v(T5B) + v(SEARCH)) / 1.8'
.ends
