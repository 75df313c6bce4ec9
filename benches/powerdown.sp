* powerdown: whole macro and gate-level logic held in power-down, supply currents from a transient

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/crossings.spice
.include $ROOT/spice/tavwake_slicer.spice
.include $ROOT/build/logic/trim_search_gl.spice

.csparam vccd = {vccd}

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* PD held high; the clock runs for 6 us, then stops low
vclk clk_src 0 pulse(0 {vccd} 0.5u 2n 2n {0.5u-2n} 1u 6)
rclk clk_src clk 100
vpd pd_src 0 {vccd}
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

.control
set num_threads=1
save i(vdda) i(vccd) v(dout) v(ready)
tran 20n 12u

* clock running: whole periods 1.5 to 5.5 us
let ia = 1e30
meas tran ia avg i(vdda) from=1.5u to=5.5u
* clock stopped: 8 to 12 us
let ib = 1e30
meas tran ib avg i(vdda) from=8u to=12u
let ic = 1e30
meas tran ic avg i(vccd) from=8u to=12u
if ia gt 1e29 | ib gt 1e29 | ic gt 1e29
  echo "powerdown: no supply current measured"
  quit 1
end
let ivdda_na = -ia*1e9
let ivdda_stopped_na = -ib*1e9
let ivccd_na = -ic*1e9
let vdout = -1
meas tran vdout find v(dout) at=11.5u
let vready = -1
meas tran vready find v(ready) at=11.5u
echo "powerdown: DOUT $&vdout V, READY $&vready V at 11.5 us"
echo "ivdda_stopped_na = $&ivdda_stopped_na"
echo "ivdda_na = $&ivdda_na"
echo "ivccd_na = $&ivccd_na"
.endc
.end
