* Stand-in detector for the model bench's detector measurement: 2 mV step, 100 ns rise, 200 ns fall
* bench: model/detector
* expect: step_mv = 2 0.005
* expect: rise_us = 0.1 0.003
* expect: fall_us = 0.2 0.004
* expect: rfin_mv = 15.9 0.5
.param amp=3.162m fcarrier=868meg ton=0.1u tpulse=0.75u tstop=1.35u tstepmax=20p
.csparam ton={ton} tpulse={tpulse} tstop={tstop} tstepmax={tstepmax}
.subckt bias VDDA VSS PD PDB VBP VBN VB
vn VBN VSS 0.5
vp VBP VSS 1.2
vb VB VSS 0.9
.ends
.subckt envelope_detector VDDA VSS RF_IN VB VBN INP INN
rload RF_IN VSS 5.08k
cload RF_IN VSS 66f
bp INP VSS v = '0.3 + 2m*(time < 0.1u ? 0 : (time < 0.85u ? 1 - exp(-(time - 0.1u)/0.1u) : exp(-(time - 0.85u)/0.2u)))'
vn INN VSS 0.3
.ends
.subckt preamp VDDA VSS INP INN OUTP OUTN VBP
rp OUTP VSS 1meg
rn OUTN VSS 1meg
.ends
