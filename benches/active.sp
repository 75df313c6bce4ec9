* active: whole macro and gate-level logic, calibrated and receiving an idle input

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/crossings.spice
.include $ROOT/spice/tavwake_slicer.spice
.include $ROOT/build/logic/trim_search_gl.spice

.param tclk0 = 0.5u
.param tpd = 2.25u
.csparam tclk0 = {tclk0}
.csparam tpd = {tpd}
.csparam vccd = {vccd}

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* clock, power-down released at tpd, THR = 2
vclk clk_src 0 pulse(0 {vccd} {tclk0} 2n 2n {0.5u-2n} 1u)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vccd} {tpd} {vccd} {tpd+2n} 0)
rpd pd_src pd 100
rthr1 thr1 vccd 1k
rthr0 thr0 0 1k

* idle L match
rsrc 0 match 50
lmatch match rf_in 92n
cmatch rf_in 0 297f

xdut rf_in clk pd trim0 trim1 trim2 trim3 trim4 trim5 search dout vdda vccd 0 tavwake_slicer
xlogic clk pd dout thr0 thr1 trim0 trim1 trim2 trim3 trim4 trim5 search ready vccd 0 trim_search_gl
cload_dout dout 0 5f

* solver and step control
* KLU gave the same figures as the Sparse solver to the last printed digit, in about
* three quarters of the CPU time.
.option klu
* ngspice reads xtrtol again at every resume, but only in a circuit with an XSPICE A
* device. This inverter between two unused digital nets lets the wake-up and the
* averaging window run with different step controls.
aflag flag_in flag_out flag_inverter
.model flag_inverter d_inverter

.control
set num_threads=1
save i(vdda) i(vccd) v(ready)
let vh = vccd/2

* wake-up, stopped at READY
* The wake-up runs at twice the default trtol, which takes a fifth fewer iterations. At
* trtol 24 and 30 the gate-level logic lost count and READY rose at 16 us, so READY is
* checked against the 29 falling edges that the synchroniser, the settling clocks and
* the search take after PD is released.
set xtrtol=14
stop when v(ready) > $&vh
tran 20n 39u

let tready = -1
meas tran tready when v(ready)=vh rise=1
if tready lt 0
  echo "active: READY never rose"
  quit 1
end
if tready lt tpd + 28u
  echo "active: READY rose at $&tready, before the wake-up could end"
  quit 1
end
if tready gt 33.5u
  echo "active: READY rose at $&tready, too late for the window to end within the transient"
  quit 1
end

* four whole clock periods from the second rising edge after READY
* Twelve periods after READY read within 0.08% of each other, except the first, which
* read 0.05% low, so that one is skipped.
let kready = ceil((tready - tclk0)/1u)
let tstart = tclk0 + (kready + 1)*1u
let tend = tstart + 4u
set xtrtol=7
delete all
stop when time > $&tend
resume

let tlast = time[length(time) - 1]
if tlast lt tend
  echo "active: transient ended at $&tlast, inside the averaging window"
  quit 1
end
let qa = 1e30
let qc = 1e30
meas tran qa integ i(vdda) from=$&tstart to=$&tend
meas tran qc integ i(vccd) from=$&tstart to=$&tend
if qa gt 1e29 | qc gt 1e29
  echo "active: no supply current measured"
  quit 1
end
let iana = -qa/(tend - tstart)*1e6
let icua = -qc/(tend - tstart)*1e6
let idd_ua = iana + icua
echo "active: VDDA $&iana uA, VCCD $&icua uA from $&tstart to $&tend"
echo "idd_ua = $&idd_ua"
.endc
.end
