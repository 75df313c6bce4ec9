* noise: input-referred noise of the comparator in track, an estimate from .noise (ngspice has no periodic noise analysis and its devices are silent in transient)

.include $ROOT/spice/comparator.spice

.param vcm = 0.28

* KLU breaks .noise, so this deck uses the Sparse solver
.options sparse

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* bias on
vpd pd_l 0 0
xls_pd pd_l pd_a pdb_a vccd vdda 0 level_shifter
xbias vdda 0 pd_a pdb_a vbp vbn vb bias

* CLK held low: switches on, latch in reset
vlo lo 0 0
vhi hi 0 {vccd}
xls_clk lo clk_a clkb_a vccd vdda 0 level_shifter

* trim code 32, SEARCH low
xls_t0 lo t0 t0b vccd vdda 0 level_shifter
xls_t1 lo t1 t1b vccd vdda 0 level_shifter
xls_t2 lo t2 t2b vccd vdda 0 level_shifter
xls_t3 lo t3 t3b vccd vdda 0 level_shifter
xls_t4 lo t4 t4b vccd vdda 0 level_shifter
xls_t5 hi t5 t5b vccd vdda 0 level_shifter
xls_search lo search searchb vccd vdda 0 level_shifter

* differential input around the common mode, noiseless 100 kOhm sources
vcm cm 0 {vcm}
vdp srcp cm dc 0 ac 0.5
vdn srcn cm dc 0 ac -0.5
rsrcp srcp inp 100k noisy=0
rsrcn srcn inn 100k noisy=0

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
* poly resistors must be noisy, or the figure below reads low
let ktc_ideal = -1
let ktc_poly = -1
noise v(rref) vrt dec 20 1 1g
let ktc_ideal = onoise_total
noise v(rt) vrt dec 20 1 1g
let ktc_poly = onoise_total
if ktc_ideal le 0 | ktc_poly le 0
  echo "noise: resistor check did not run"
  quit 1
end
let resistor_noise_ratio = ktc_poly / ktc_ideal
echo "resistor_noise_ratio = $&resistor_noise_ratio"
if resistor_noise_ratio < 0.8 | resistor_noise_ratio > 1.2
  echo "noise: poly resistor on 1 pF gives $&ktc_poly V rms against $&ktc_ideal V rms ideal"
  quit 1
end

* sampled nodes, referred to the differential input
set nm_plus = xcomp.sp
set nm_minus = xcomp.sn
set nm_source = vdp
.endc

.include $ROOT/benches/include/noise_measure.sp
.end
