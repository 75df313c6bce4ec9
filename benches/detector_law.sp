* tavwake-slicer envelope detector law through the bench match, with its own bias

.param amp=6.32m ton=0.5u tpulse=3u tstop=3.6u frf=868meg

* 50 Ohm source behind the lossless L match, carrier gated by a cancelling copy
Vcarrier emf 0 sin(0 {amp} {frf} {ton})
Vcancel emfgated emf sin(0 {-amp} {frf} {ton+tpulse})
Rsource emfgated series 50
Lmatch series rfin 92n
Cmatch rfin 0 297f

Vdda vdda 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias vdda 0 pd pdb vbp vbn vb bias
Xdetector vdda 0 rfin vb vbn inp inn envelope_detector
Cpreamp_p inp 0 1p
Cpreamp_n inn 0 1p

* the start-up node floats at DC, so the operating point is steered to the running state
.nodeset v(xbias.vbnc)=0.47 v(xbias.vbp)=0.75 v(xbias.xs)=0

* A tight trtol keeps the steps fine while the carrier is on and long elsewhere,
* which a global tmax would not.
.option trtol=0.3

.csparam ton={ton} tpulse={tpulse} tstop={tstop}

.control
set num_threads=1
save v(rfin) v(inp) v(inn) v(vbn)
let law_dbm = vector(4)
let law_dbm[0] = -60
let law_dbm[1] = -52.5
let law_dbm[2] = -45
let law_dbm[3] = -40
let law_step_mv = vector(4)
let law_rf_mv = vector(4)
let level = 0
while level < 4
  let emf = sqrt(8 * 50 * 1e-3 * 10^(law_dbm[level] / 10))
  alterparam amp = $&emf
  reset
  tran 10n $&tstop
  let diff = v(inp) - v(inn)
  let t_base = ton - 0.1e-6
  let t_settled = ton + tpulse - 0.5e-6
  let t_end = ton + tpulse
  let base = 1
  let settled = -1
  let rf_peak = -1
  meas tran base avg diff from=0.1e-6 to=$&t_base
  meas tran settled avg diff from=$&t_settled to=$&t_end
  meas tran rf_peak max v(rfin) from=$&t_settled to=$&t_end
  let vbn_start = 0
  meas tran vbn_start find v(vbn) at=0.05e-6
  if vbn_start < 0.3
    echo "detector_law: bias is off at the start of level $&level"
    quit 1
  end
  if rf_peak < 0
    echo "detector_law: no RF_IN amplitude at level $&level"
    quit 1
  end
  let law_step_mv[level] = (settled - base) * 1e3
  let law_rf_mv[level] = rf_peak * 1e3
  let level = level + 1
end
source $ROOT/benches/detector_law_fit.ctl
.endc
.end
