* recovery: whole macro, L match, trim_search RTL, wake-up, idle, -40 dBm pulse, idle, -20 dBm pulse, idle

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/crossings.spice
.include $ROOT/spice/tavwake_slicer.spice
.include $ROOT/benches/include/trim_search_rtl.spice

* timing
* The strong carrier ends 2 us before a rising edge, so the first decision judged after it
* is the one taken exactly 2 us after its end.
.param tclk0 = 0.5u
.param tpd = 2.25u
.param tpulse = 37.7u
.param tstrong = 48.5u
.param tlen = 3u
.param tidle = 12u
.csparam tclk0 = {tclk0}
.csparam tpd = {tpd}
.csparam tpulse = {tpulse}
.csparam tstrong = {tstrong}
.csparam tdata_end = {tstrong}
.csparam tlen = {tlen}
.csparam tidle = {tidle}
.csparam vccd = {vccd}

* available power at the match input: the sensitivity, then the strongest level promised
* for data
.param prf_dbm = -40
.param prf_strong_dbm = -20
.param emf = {sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param emf_strong = {sqrt(8*50*1e-3*pwr(10, prf_strong_dbm/10))}

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* clock and power-down, logic levels through a source resistance
vclk clk_src 0 pulse(0 {vccd} {tclk0} 2n 2n {0.5u-2n} 1u)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vccd} {tpd} {vccd} {tpd+2n} 0)
rpd pd_src pd 100

* THR = 2
rthr1 thr1 vccd 1k
rthr0 thr0 0 1k

* carrier: 50 Ohm source and the lossless L match of Q 10
* The carrier is gated by the envelope node, so fine time steps are only taken inside the pulses.
venv env 0 pwl(0 0 {tpulse} 0 {tpulse+1n} {emf} {tpulse+tlen} {emf} {tpulse+tlen+1n} 0
+ {tstrong} 0 {tstrong+1n} {emf_strong} {tstrong+tlen} {emf_strong} {tstrong+tlen+1n} 0)
brf emf_node 0 v = v(env)*sin(2*3.14159265358979*868e6*time)
rsrc emf_node match 50
lmatch match rf_in 92n
* 363 fF for 868 MHz, less the drawn macro's own input of 66 fF at typical
cmatch rf_in 0 297f

* device under test
xdut rf_in clk pd trim0 trim1 trim2 trim3 trim4 trim5 search dout vdda vccd 0 tavwake_slicer
xlogic clk pd dout thr0 thr1 trim0 trim1 trim2 trim3 trim4 trim5 search ready vccd 0 trim_search_rtl
cload_dout dout 0 5f

.control
set num_threads=1
set bench = recovery
save v(dout) v(ready) v(rf_in) v(pd)
let tend = tstrong + tlen
let tstop = tend + tidle + 1u
* The carrier's time steps are set by truncation error, not by the print step. On the
* detector alone a -40 dBm pulse gave the same envelope to 0.01% with 20 ns as with 2 ns.
* As in the receive bench, trtol is 3 inside each carrier and 7 outside.
set xtrtol=7
let t1 = tpulse - 0.2u
let t2 = tpulse + tlen + 0.1u
let t3 = tstrong - 0.2u
let t4 = tstrong + tlen + 0.1u
stop when time > $&t1
tran 20n $&tstop
set xtrtol=3
delete all
stop when time > $&t2
resume
set xtrtol=7
delete all
stop when time > $&t3
resume
set xtrtol=3
delete all
stop when time > $&t4
resume
set xtrtol=7
delete all
resume

.endc

.include $ROOT/benches/include/receive_measure.sp

.control
* recovery from the strong pulse: every decision from 2 us after its end must be 0
* A sample between 20% and 80% of VCCD is no decision, and the run fails.
let vlow = 0.2*vccd
let vhigh = 0.8*vccd
let recovery_errors = 0
let checked = 0
let ones_in_pulse = 0
let tlast_one = -1
let tstart = tend + 2u - 1n
let k = ceil((tstrong - tclk0)/1u)
let kend = floor((tend + tidle + 1n - tclk0)/1u)
while k le kend
  let tedge = tclk0 + k*1u
  let tsample = tedge + 0.5u
  let bit = -1e30
  meas tran bit find v(dout) at=$&tsample
  if bit lt -1e29
    echo "recovery: no DOUT sample at $&tsample"
    quit 1
  end
  if bit gt vlow
    if bit lt vhigh
      echo "recovery: no decision at edge $&tedge (DOUT $&bit V)"
      quit 1
    end
  end
  let got = bit gt vh
  if tedge gt tstrong
    if tedge le tend + 1u
      let ones_in_pulse = ones_in_pulse + got
    end
  end
  if got gt 0
    let tlast_one = tedge
  end
  if tedge ge tstart
    if got ne 0
      let recovery_errors = recovery_errors + 1
      echo "recovery: DOUT 1 at edge $&tedge after the strong carrier"
    end
    let checked = checked + 1
  end
  let k = k + 1
end

* No 1 from the strong carrier's start to 1 us after its end means it did not arrive, so
* nothing is judged.
if ones_in_pulse lt 1
  echo "recovery: the strong pulse was never decided 1"
  quit 1
end
echo "recovery: $&checked decisions checked after the strong pulse"
echo "recovery_errors = $&recovery_errors"

* time from the strong carrier's end to the first decision of the all-zero run
let recovery_settle_us = (tlast_one + 1u - tend)*1e6
echo "recovery_settle_us = $&recovery_settle_us"

let t1 = tstrong + 1u
meas tran rfpk max v(rf_in) from=$&t1 to=$&tend
let rf_in_strong_peak_mv = rfpk*1e3
echo "rf_in_strong_peak_mv = $&rf_in_strong_peak_mv"
.endc
.end
