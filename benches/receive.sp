* receive: whole macro, L match, trim_search RTL, wake-up then idle, -40 dBm pulse, idle

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/crossings.spice
.include $ROOT/spice/tavwake_slicer.spice
.include $ROOT/benches/include/trim_search_rtl.spice

* timing
.param tclk0 = 0.5u
.csparam tclk0 = {tclk0}
.param tpd = 2.25u
.param tpulse = 37.7u
.param tlen = 3u
.csparam tpd = {tpd}
.csparam tpulse = {tpulse}
.csparam tlen = {tlen}
.param tdata_end = 49u
.csparam tdata_end = {tdata_end}
.csparam vccd = {vccd}

* available power at the match input
.param prf_dbm = -40
.param emf = {sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}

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
* The carrier is gated by the envelope node, so fine time steps are only taken inside the pulse.
venv env 0 pwl(0 0 {tpulse} 0 {tpulse+1n} 1 {tpulse+tlen} 1 {tpulse+tlen+1n} 0)
brf emf_node 0 v = {emf}*v(env)*sin(2*3.14159265358979*868e6*time)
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
set bench = receive
save v(dout) v(ready) v(rf_in) v(pd)
* The carrier's time steps are set by truncation error, not by the print step. On the
* detector alone a -40 dBm pulse gave the same envelope to 0.01% with 20 ns as with 2 ns.
* Inside the carrier the detector needs a tight step control. On the detector alone its
* -40 dBm step came out 1.7%, 4% and 12% below the trtol 0.3 figure at trtol 1, 3 and 7.
* The logic's A devices would set trtol 1 for the whole run, so the run stops around the
* carrier and resumes with trtol 3 inside it and the analog default of 7 outside.
set xtrtol=7
let tfine = tpulse - 0.2u
let tcoarse = tpulse + tlen + 0.1u
stop when time > $&tfine
tran 20n 50u
set xtrtol=3
delete all
stop when time > $&tcoarse
resume
set xtrtol=7
delete all
resume

.endc

.include $ROOT/benches/include/receive_measure.sp
.end
