* envelope_detector_envelope: settled envelope INP - INN of the detector alone with a -40 dBm carrier

.param prf_dbm = -40
.param emf = {sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param frf = 868meg
.param rseries = 50
.param lseries = 92n
.param cres = 363f
.param iunit = 250n
.param tstop = 1.2u
.param twindow = 0.3u
.param tstep = 10p

vdda vdda 0 {vdd}

* VB as the bias makes it: four units into the thick-oxide diode over its 290 kOhm
ivb vdda vb {4*iunit}
xmb vb vb ns 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrba ns ns1 0 sky130_fd_pr__res_high_po W=0.35 L=72.5
xrbb ns1 ns2 0 sky130_fd_pr__res_high_po W=0.35 L=72.5
xrbc ns2 ns3 0 sky130_fd_pr__res_high_po W=0.35 L=72.5
xrbd ns3 0 0 sky130_fd_pr__res_high_po W=0.35 L=72.5

* VBN as the bias makes it: four units into 72 diode units of 1.5/6
ivbn vdda vbn {4*iunit}
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=72

* Carrier from t = 0: 50 Ohm source behind the lossless L match. The shunt cap starts at the
* whole 363 fF and is trimmed by the detector's own input before the transient.
vcarrier emf 0 dc 0 ac 1 sin(0 {emf} {frf})
rsource emf series {rseries}
lmatch series rfin {lseries}
cmatch rfin 0 {cres}

xdet vdda 0 rfin vb vbn inp inn envelope_detector

* the preamplifier's inputs
cload_p inp 0 1p
cload_n inn 0 1p

* The step limit is part of the answer: with the default trtol the envelope read 9% high,
* and Gear without a limit read 25% low. Gear at 10 ps agrees with the trapezoidal rule at
* 4 ps within 0.1%.
.option method=gear reltol=1e-4

.csparam frf={frf} rseries={rseries} lseries={lseries} cres={cres}
.csparam tstop={tstop} twindow={twindow} tstep={tstep} supply={vdd}

.include $ROOT/benches/include/envelope_measure.sp
.end
