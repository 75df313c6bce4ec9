* tavwake-slicer bias start-up: power-down release and a 20 us supply ramp

.param tramp=20u tpdon=50u trelease=60u tstop=120u tedge=2n lag_search=22u

* supplies and the power-down request from the logic domain
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vccd vccd 0 {vccd}
Vpd pdsource 0 pwl(0 0 {tpdon} 0 {tpdon+tedge} {vccd} {trelease} {vccd} {trelease+tedge} 0)
Rpd pdsource pdin 1k
Xshift pdin pd pdb vccd vdda 0 level_shifter

Xbias vdda 0 pd pdb vbp vbn vb bias

* preamp tail, 16 VBP units into its load
XMtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=32 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vtail tail load 0
Rload load 0 150k

* current sense on VBN sinking from the load: 64 fingers of the diode's 1.5/6, near the
* current of the DAC's 64 units
XMdac dac vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=96 nf=64 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vdac load dac 0

* the real preamp and trim DAC on VBP and VBN, inputs at the detector's common mode,
* code 32 with SEARCH high
Vcm cm 0 0.28
Xpreamp vdda 0 cm cm outp outn vbp preamp
Vhigh high 0 {vdd}
Xdac_real 0 vbn outp outn 0 0 0 0 0 high
+ high high high high high 0 high 0 trim_dac

* detector with its 96 VBN units and the VB gate loads, idle match on RF_IN
Xdetector vdda 0 rfin vb vbn inp inn envelope_detector
Cpreamp_p inp 0 1p
Cpreamp_n inn 0 1p
Rsource rfsource 0 50
Lmatch rfsource rfin 92n
Cmatch rfin 0 297f

* Gear integration, because trapezoidal ringing shows up in the sensed currents
.option method=gear
.csparam tramp={tramp} tpdon={tpdon} trelease={trelease} tstop={tstop} lag_search={lag_search}

.control
set num_threads=1
save i(vtail) i(vdac) v(inp) v(inn)
tran 10n 120u 0 50n

source $ROOT/benches/startup_figures.ctl
source $ROOT/benches/detector_lag.ctl
.endc
.end
