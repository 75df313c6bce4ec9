* trim_search_rtl alone: READY must rise on falling edge 29 after PD is released

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/trim_search_rtl.spice

.param vccd = 1.8
.csparam vccd = {vccd}

vclk clk 0 pulse(0 {vccd} 0.5u 2n 2n {0.5u-2n} 1u)
vpd pd 0 pwl(0 {vccd} 2.25u {vccd} 2.252u 0)
vdout dout 0 0
vthr thr 0 0
vccd vccd 0 {vccd}
xrtl clk pd dout thr thr trim0 trim1 trim2 trim3 trim4 trim5 search ready vccd 0 trim_search_rtl
cready ready 0 2f

.control
set num_threads=1
save v(ready)
tran 10n 33u
let tready = -1
meas tran tready when v(ready)=0.9 rise=1
let ready_us = tready*1e6
echo "ready_us = $&ready_us"
if abs(tready - 31u) > 20n
  echo "rtl_image: READY not at 31 us"
  quit 1
end
quit 0
.endc
.end
