* wakeup: whole macro with the trim_search RTL, idle RF input, PD released at 2.25 us, waveforms to 35 us

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/crossings.spice
.include $ROOT/spice/tavwake_slicer.spice
.include $ROOT/benches/include/trim_search_rtl.spice

* timing
.param tclk0 = 0.5u
.csparam tclk0 = {tclk0}
.param tpd = 2.25u
.csparam tpd = {tpd}
.csparam vccd = {vccd}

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

* idle input: 50 Ohm source with no carrier and the L match of Q 10
rsrc match 0 50
lmatch match rf_in 92n
cmatch rf_in 0 297f

* device under test
xdut rf_in clk pd trim0 trim1 trim2 trim3 trim4 trim5 search dout vdda vccd 0 tavwake_slicer
xlogic clk pd dout thr0 thr1 trim0 trim1 trim2 trim3 trim4 trim5 search ready vccd 0 trim_search_rtl
cload_dout dout 0 5f

.control
set num_threads=1
* No carrier, so the analog default trtol is kept, as in the step bench.
set xtrtol=7
save v(pd) v(search) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(ready) v(dout)
tran 20n 35u

* waveforms for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(pd) v(search) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(ready) v(dout)

let vh = vccd/2
let tready = -1
meas tran tready when v(ready)=vh rise=1
if tready lt 0
  echo "wakeup: READY never rose"
  quit 1
end
let ready_us = (tready - tpd)*1e6
echo "ready_us = $&ready_us"

let tq = tready + 0.2u
let code = 0
let b = 0
while b lt 6
  let bit = -1e30
  meas tran bit find v(trim$&b) at=$&tq
  if bit lt -1e29
    echo "wakeup: no TRIM$&b sample"
    quit 1
  end
  let code = code + (bit gt vh)*2^b
  let b = b + 1
end
echo "trim_code = $&code"
.endc
.end
