* overstress: detector device voltages at the absolute maximum RF input, active and in power-down (run outside CI, VDDA 1.9 V)

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/crossings.spice
.include $ROOT/spice/tavwake_slicer.spice

* absolute maximum available power at the match input
.param prf_dbm = -10
.param emf = {sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param pd_level = 0
.param tpulse = 2.5u
.param tlen = 2u
.csparam tpulse = {tpulse}
.csparam tlen = {tlen}

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* clock, and PD held for the whole run
vclk clk_src 0 pulse(0 {vccd} 0.5u 2n 2n {0.5u-2n} 1u)
rclk clk_src clk 100
vpd pd_src 0 {pd_level*vccd}
rpd pd_src pd 100

* trim held at mid code, search off
rt5 trim5 vccd 10k
rt4 trim4 0 10k
rt3 trim3 0 10k
rt2 trim2 0 10k
rt1 trim1 0 10k
rt0 trim0 0 10k
rse search 0 10k

* carrier: 50 Ohm source and the lossless L match of Q 10, gated as in the receive bench
venv env 0 pwl(0 0 {tpulse} 0 {tpulse+1n} 1 {tpulse+tlen} 1 {tpulse+tlen+1n} 0)
brf emf_node 0 v = {emf}*v(env)*sin(2*3.14159265358979*868e6*time)
rsrc emf_node match 50
lmatch match rf_in 92n
cmatch rf_in 0 325f

xdut rf_in clk pd trim0 trim1 trim2 trim3 trim4 trim5 search dout vdda vccd 0 tavwake_slicer
cload_dout dout 0 5f

.control
set num_threads=1
save v(rf_in) v(vdda) v(xdut.xdet.gp) v(xdut.xdet.rp) v(xdut.xdet.gn) v(xdut.inp) v(xdut.inn) v(xdut.vb) v(xdut.vbn)

* Ratings, from the SKY130 PDK documentation, Device Details: "5.0V/10.5V NMOS FET",
* "1.8V NMOS FET", "MiM Capacitor" and "P+ poly precision resistors", each under
* "Operating Voltages where SPICE models are valid". A gate voltage of either sign is
* held to the VGS range.
let thick_vgs = 5.5
let thick_vds = 11.0
let thin_vgs = 1.95
let thin_vds = 1.95
let passive_v = 5.0
let tstop = tpulse + tlen + 0.5u

* The carrier is sampled at 23 points a cycle, so its peaks are not missed.
set mode = active
tran 0.1n $&tstop 0 50p
source $ROOT/benches/overstress_check.ctl
echo "active_worst_fraction = $&worst_fraction"
echo "active_follower_vgd_min = $&vgd_min"
echo "active_rf_in_peak_v = $&rf_in_peak"

set mode = powerdown
alterparam pd_level = 1
reset
tran 0.1n $&tstop 0 50p
source $ROOT/benches/overstress_check.ctl
echo "powerdown_worst_fraction = $&worst_fraction"
echo "powerdown_follower_vgd_min = $&vgd_min"
echo "powerdown_rf_in_peak_v = $&rf_in_peak"
.endc
.end
