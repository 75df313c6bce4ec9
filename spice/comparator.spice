* comparator: two-stage preamplifier, trim DAC, sampling switches and latch

.subckt comparator VDDA VSS INP INN VBP VBN CLK PD
+ T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH SEARCHB DOUT_A DECIDED

xpre VDDA VSS INP INN outp outn VBP preamp
xdac VSS VBN outp outn T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SEARCH SEARCHB trim_dac
xgain VDDA VSS outp outn outp2 outn2 VBP gain_stage
xsam VDDA VSS outp2 outn2 sp sn CLK DECIDED lclk sampler
xlat VDDA VSS sp sn lclk PD DOUT_A DECIDED latch

* wire estimates between blocks
cw_outp    outp    VSS 3f
cw_outn    outn    VSS 3f
cw_outp2   outp2   VSS 3f
cw_outn2   outn2   VSS 3f
cw_sp      sp      VSS 2f
cw_sn      sn      VSS 2f
cw_lclk    lclk    VSS 2f
cw_decided DECIDED VSS 2f
.ends comparator
