* preamp_gain: differential DC gain of the preamplifier at the detector's common mode, loaded by the trim DAC at mid code

.include $ROOT/build/netlist/trim_dac.spice

.param vcm = 0.28
.param vdiff = 0
.param ibias = 250n
.param iunit = 13.9n

* VBP and VBN as the bias makes them: diode-connected units at the bias's currents
ibp vbp 0 {ibias}
xdp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn 0 vbn {4*iunit}
xdn1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

vdda vdda 0 {vdd}

* inputs through the detector's 100 kOhm
vsp src_p 0 {vcm + vdiff/2}
vsn src_n 0 {vcm - vdiff/2}
rsp src_p inp 100k
rsn src_n inn 100k

xpre vdda 0 inp inn outp outn vbp preamp

* code 32 with SEARCH high balances the DAC's two sides
xdac 0 vbn outp outn 0 0 0 0 0 vdda vdda vdda vdda vdda vdda 0 vdda 0 trim_dac

.include $ROOT/benches/include/gain_measure.sp
.end
