* input_noise_track: the comparator in track with the detector and replica as its source, its input-referred noise from .noise, its gain to SP - SN and its output common mode

.include $ROOT/spice/comparator.spice

* KLU breaks .noise, so this deck uses the Sparse solver
.options sparse

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* bias on, CLK held low (switches on, latch in reset)
vpd pd_l 0 0
vlo lo 0 0
vhi hi 0 {vccd}
xls_pd pd_l pd_a pdb_a vccd vdda 0 level_shifter
xls_clk lo clk_a clkb_a vccd vdda 0 level_shifter

* trim code 32, SEARCH low
xls_t0 lo t0 t0b vccd vdda 0 level_shifter
xls_t1 lo t1 t1b vccd vdda 0 level_shifter
xls_t2 lo t2 t2b vccd vdda 0 level_shifter
xls_t3 lo t3 t3b vccd vdda 0 level_shifter
xls_t4 lo t4 t4b vccd vdda 0 level_shifter
xls_t5 hi t5 t5b vccd vdda 0 level_shifter
xls_search lo search searchb vccd vdda 0 level_shifter

* detector and replica as the source, RF_IN on the idle match
xbias vdda 0 pd_a pdb_a vbp vbn vb bias
rant ant 0 50
lmatch ant rf_in 92n
cmatch rf_in 0 297f
xdet vdda 0 rf_in vb vbn detp detn envelope_detector
vtp inp detp dc 0 ac 0.5
vtn inn detn dc 0 ac -0.5
xcomp vdda 0 inp inn vbp vbn clk_a pd_a t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search searchb
+ dout_a decided comparator

* resistor check: a load-sized poly resistor on 1 pF must give the same kT/C noise
* as an ideal resistor on 1 pF
vrt rt_in 0 dc 0 ac 1
rrt_feed rt_in rt 1g noisy=0
xrt rt 0 0 sky130_fd_pr__res_high_po W=0.35 L=62
xct rt 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
rref_feed rt_in rref 1g noisy=0
rref rref 0 62.5k
cref rref 0 1p

.control
set num_threads=1

* poly resistors must be noisy, or the figures below read low
let ktc_ideal = -1
let ktc_poly = -1
noise v(rref) vrt dec 20 1 1g
let ktc_ideal = onoise_total
noise v(rt) vrt dec 20 1 1g
let ktc_poly = onoise_total
if ktc_ideal le 0 | ktc_poly le 0
  echo "input_noise_track: resistor check did not run"
  quit 1
end
let resistor_noise_ratio = ktc_poly / ktc_ideal
if resistor_noise_ratio < 0.8 | resistor_noise_ratio > 1.2
  echo "input_noise_track: poly resistor on 1 pF gives $&ktc_poly V rms against $&ktc_ideal V rms ideal"
  quit 1
end

* The sampled nodes' common mode in track, which the latch's S-curve must sit at
op
let common_mode_v = -1
let common_mode_v = (v(xcomp.sp) + v(xcomp.sn))/2
let supply = v(vdda)
if common_mode_v le 0 | common_mode_v ge supply
  echo "input_noise_track: no output common mode ($&common_mode_v V)"
  quit 1
end
echo "common_mode_v = $&common_mode_v"

set nm_name = track
set nm_plus = xcomp.sp
set nm_minus = xcomp.sn
set nm_source = vtp
.endc

.include $ROOT/benches/include/noise_measure.sp

.end
