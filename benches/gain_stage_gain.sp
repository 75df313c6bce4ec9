* gain_stage_gain: differential DC gain of the second preamplifier stage, fed as the first stage feeds it

.param vcm = 0.43
.param vdiff = 0
.param ibias = 250n

* VBP as the bias makes it: a diode-connected unit at 250 nA
ibp vbp 0 {ibias}
xdp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vdda vdda 0 {vdd}

* inputs through the first stage's 250 kOhm loads, at its output common mode with the DAC at mid code
vsp src_p 0 {vcm + vdiff/2}
vsn src_n 0 {vcm - vdiff/2}
rsp src_p inp 250k
rsn src_n inn 250k

xgain vdda 0 inp inn outp outn vbp gain_stage

.include $ROOT/benches/include/gain_measure.sp
.end
