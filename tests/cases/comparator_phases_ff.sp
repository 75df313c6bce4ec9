* comparator phase order and decision time at fast_hot (ff, VDDA 1.9 V, VCCD 1.7 V, 70 C), 1 mV in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/gain_stage.spice
.include $ROOT/build/netlist/trim_dac.spice
.include $ROOT/build/netlist/sampler.spice
.include $ROOT/build/netlist/latch.spice
.include $ROOT/build/netlist/level_shifter.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/crossings.spice
.param vdd=1.9 vccd=1.7
.option reltol=1e-4
.temp 70
.csparam vdda = {vdd}

* 1 mV from 100 kOhm sources, code 32, SEARCH low
vsp src_p 0 0.2805
vsn src_n 0 0.2795
rsp src_p inp 100k
rsn src_n inn 100k
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vclk clk_src 0 pulse(0 {vccd} 0.5u 2n 2n {0.5u-2n} 1u)
rclk clk_src clk 100
vpd pd 0 0
vlo lo 0 0
vhi hi 0 {vccd}
xio clk pd lo lo lo lo lo hi lo dout
+ clk_a pd_a pdb_a t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search_a searchb_a dout_a
+ vdda vccd 0 crossings
xbias vdda 0 pd_a pdb_a vbp vbn vb bias
xcomp vdda 0 inp inn vbp vbn clk_a pd_a
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search_a searchb_a
+ dout_a decided comparator

.control
set num_threads=1
save v(clk_a) v(xcomp.lclk) v(decided) v(xcomp.xsam.eq) v(xcomp.xsam.phi)
tran 1n 3.2u
let h = vdda/2

* third period: rising edge at 2.5 us, falling edge at 3.0 us
let t_clk_rise = -1
let t_phi_fall = -1
let t_lclk_rise = -1
let t_decided = -1
let t_clk_fall = -1
let t_eq_fall = -1
let t_phi_rise = -1
meas tran t_clk_rise when v(clk_a)=h rise=3
meas tran t_phi_fall when v(xcomp.xsam.phi)=h fall=3
meas tran t_lclk_rise when v(xcomp.lclk)=h rise=3
meas tran t_decided when v(decided)=h rise=3
meas tran t_clk_fall when v(clk_a)=h fall=3
meas tran t_eq_fall when v(xcomp.xsam.eq)=h fall=3
meas tran t_phi_rise when v(xcomp.xsam.phi)=h rise=3
if t_clk_rise lt 2.4u | t_clk_fall lt 2.9u | t_phi_fall lt 0 | t_lclk_rise lt 0 | t_decided lt 0 | t_eq_fall lt 0 | t_phi_rise lt 0
  echo "FAIL a phase edge is missing"
  quit 1
end
let open_to_fire_ns = (t_lclk_rise - t_phi_fall)*1e9
let decision_ns = (t_decided - t_lclk_rise)*1e9
let release_to_close_ns = (t_phi_rise - t_eq_fall)*1e9
echo "open_to_fire_ns = $&open_to_fire_ns"
echo "decision_ns = $&decision_ns"
echo "release_to_close_ns = $&release_to_close_ns"

* switches open before the latch fires, the decision lands within 20 ns, and the
* equaliser opens before the switches close
if t_phi_fall ge t_lclk_rise
  echo "FAIL the latch fires before the switches open"
  quit 1
end
if decision_ns gt 20
  echo "FAIL decision slower than 20 ns"
  quit 1
end
if t_eq_fall ge t_phi_rise
  echo "FAIL the switches close before the equaliser opens"
  quit 1
end
if t_eq_fall le t_clk_fall | t_phi_rise le t_eq_fall
  echo "FAIL falling-edge order"
  quit 1
end
echo "PASS"
.endc
.end
