* Stand-in detector with its bias off: the bench must stop without a step
* bench: model/detector
* expect: missing step_mv
.param amp=3.162m fcarrier=868meg ton=0.1u tpulse=0.75u tstop=1.35u tstepmax=20p
.csparam ton={ton} tpulse={tpulse} tstop={tstop} tstepmax={tstepmax}
.subckt bias VDDA VSS PD PDB VBP VBN VB
vn VBN VSS 0
vp VBP VSS 1.8
vb VB VSS 0
.ends
.subckt envelope_detector VDDA VSS RF_IN VB VBN INP INN
rload RF_IN VSS 5.08k
bp INP VSS v = '0.3 + 2m*(time < 0.1u ? 0 : 1 - exp(-(time - 0.1u)/0.1u))'
vn INN VSS 0.3
.ends
.subckt preamp VDDA VSS INP INN OUTP OUTN VBP
rp OUTP VSS 1meg
rn OUTN VSS 1meg
.ends
