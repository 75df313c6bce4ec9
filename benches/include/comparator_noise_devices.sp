* device noise of the whole comparator in transient, sized from each device's own conductance

.param slow_step = 20n
.param slow_start = {first_edge + 3.7n}
.param window_step = 50p
.param window_length = 6n
.param shadow_delta = 1m
.param sample_draw = {first_edge + 0.6*period + 13p}
.param equalise_draw = {first_edge + 0.1*period + 13p}
.param check_slow_r = 1meg
.param check_slow_c = 100f
.param check_fast_c = 200f
.param slow_scale = 1

* sizes, zero until the control part below sets them
.param sig_source = 0
.param sig_pre_in = 0
.param sig_pre_tail = 0
.param sig_pre_load = 0
.param sig_gain_in = 0
.param sig_gain_tail = 0
.param sig_gain_load = 0
.param sig_dac_p = 0
.param sig_dac_n = 0
.param sig_sample = 0
.param sig_equalise = 0
.param sig_x1 = 0
.param sig_x2 = 0
.param sig_dn = 0
.param sig_dp = 0
.param sig_check_slow = 0
.param noise_on = 0
.param gamma_li = 1
.param gamma_lp = 1
.param gamma_ln = 1
.param gamma_lt = 1

.csparam slow_step = {slow_step}
.csparam window_step = {window_step}
.csparam window_length = {window_length}
.csparam check_slow_r = {check_slow_r}
.csparam check_slow_c = {check_slow_c}
.csparam check_fast_c = {check_fast_c}
.csparam noise_period = {period}
.csparam noise_first_edge = {first_edge}
.csparam noise_source_r = {source_r}
.csparam noise_trim_code = {trim_code}
.csparam noise_vdda = {vdd}

* Slowly varying noise, sized from the track phase's operating point. The preamplifier
* stages, the DAC and the sources are filtered by the stages' poles (1.2 and 9.5 MHz at
* typical), so each source is held for 20 ns steps, which cost about 200 timepoints a
* period. At the sampling instant, 18 ns into a step, the steps keep about 90% of the
* second stage's own noise in rms and 98% of the rest. They start 3.7 ns off the clock's
* grid, because steps that fall on its breakpoints can stop the transient with no
* message. Each is a seeded voltage source driving a current, because a current source
* with trrandom gave no noise after "dc 0" and three times too much without it.
* slow_scale = 0 silences them and leaves the latch's own noise and the switches' draws.
.subckt slow_noise a b size=0
vnz nz 0 dc 0 trrandom(2 {slow_step} {slow_start} 1 0)
bnoise a b i = {size}*v(nz)
.ends

xsource_p srcp inp slow_noise size={slow_scale*sig_source}
xsource_n srcn inn slow_noise size={slow_scale*sig_source}

xpre_in_p xcomp.xpre.tail xcomp.outp slow_noise size={slow_scale*sig_pre_in}
xpre_in_n xcomp.xpre.tail xcomp.outn slow_noise size={slow_scale*sig_pre_in}
xpre_tail vdda xcomp.xpre.tail slow_noise size={slow_scale*sig_pre_tail}
xpre_load_p xcomp.outp 0 slow_noise size={slow_scale*sig_pre_load}
xpre_load_n xcomp.outn 0 slow_noise size={slow_scale*sig_pre_load}

xgain_in_p xcomp.xgain.tail xcomp.outp2 slow_noise size={slow_scale*sig_gain_in}
xgain_in_n xcomp.xgain.tail xcomp.outn2 slow_noise size={slow_scale*sig_gain_in}
xgain_tail vdda xcomp.xgain.tail slow_noise size={slow_scale*sig_gain_tail}
xgain_load_p xcomp.outp2 0 slow_noise size={slow_scale*sig_gain_load}
xgain_load_n xcomp.outn2 0 slow_noise size={slow_scale*sig_gain_load}

xdac_p xcomp.outp 0 slow_noise size={slow_scale*sig_dac_p}
xdac_n xcomp.outn 0 slow_noise size={slow_scale*sig_dac_n}

* Latch channel noise. As in the latch's own noise bench, two copies of each core device
* at its own terminal voltages give gm + gds at every instant, and a current of density
* gamma 4kT (gm + gds) is injected from drain to source. The latch integrates for a few
* hundred picoseconds, so its noise needs points 50 ps apart, and a trrandom grid that
* fine would cost about 60000 timepoints a period. The drivers are therefore seeded PWL
* sources, Gaussian only in a 6 ns window from just before LCLK rises at each judged
* edge and zero elsewhere, built by the control part once the windows are known.
* Straight lines between independent points have the same low-frequency density as held
* steps and lose less above it: 2.3% of kT/C in power on a 1 ns RC, against 3.3% for
* steps of 100 ps.
.subckt window_noise_pfet_lvt d g s b nz gamma=1 w=1
xa sh_da sh_g sh_s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w + 0.29)} ps={2*(w + 0.29)}
xb sh_db sh_g2 sh_s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w + 0.29)} ps={2*(w + 0.29)}
xsense d g s sh_da sh_db sh_g sh_g2 sh_s nz window_noise_sense gamma={gamma}
.ends

.subckt window_noise_pfet d g s b nz gamma=1 w=1
xa sh_da sh_g sh_s b sky130_fd_pr__pfet_01v8 L=0.5 W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w + 0.29)} ps={2*(w + 0.29)}
xb sh_db sh_g2 sh_s b sky130_fd_pr__pfet_01v8 L=0.5 W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w + 0.29)} ps={2*(w + 0.29)}
xsense d g s sh_da sh_db sh_g sh_g2 sh_s nz window_noise_sense gamma={gamma}
.ends

.subckt window_noise_nfet d g s b nz gamma=1 w=1
xa sh_da sh_g sh_s b sky130_fd_pr__nfet_01v8 L=0.5 W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w + 0.29)} ps={2*(w + 0.29)}
xb sh_db sh_g2 sh_s b sky130_fd_pr__nfet_01v8 L=0.5 W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w + 0.29)} ps={2*(w + 0.29)}
xsense d g s sh_da sh_db sh_g sh_g2 sh_s nz window_noise_sense gamma={gamma}
.ends

* Under the root, 1 nS keeps the derivative finite for a device that is off.
.subckt window_noise_sense d g s da db sh_g sh_g2 sh_s nz gamma=1
es sh_s 0 s 0 1
eg sh_g 0 g 0 1
ed sh_d 0 d 0 1
vg sh_g2 sh_g dc {-shadow_delta}
vd sh_d2 sh_d dc {-shadow_delta}
va sh_d da 0
vb sh_d2 db 0
bn d s i = v(nz)*sqrt(gamma*4*1.380649e-23*(temper + 273.15)*(abs(i(vb) - i(va))/shadow_delta + 1n)/(2*window_step))
.ends

vnz_li1 nz_li1 0 pwl(0 0 1 0)
vnz_li2 nz_li2 0 pwl(0 0 1 0)
vnz_lp1 nz_lp1 0 pwl(0 0 1 0)
vnz_lp2 nz_lp2 0 pwl(0 0 1 0)
vnz_ln1 nz_ln1 0 pwl(0 0 1 0)
vnz_ln2 nz_ln2 0 pwl(0 0 1 0)
vnz_lt nz_lt 0 pwl(0 0 1 0)

xwn_li1 xcomp.xlat.x1 xcomp.sp xcomp.xlat.tl vdda nz_li1 window_noise_pfet_lvt gamma={gamma_li} w=2
xwn_li2 xcomp.xlat.x2 xcomp.sn xcomp.xlat.tl vdda nz_li2 window_noise_pfet_lvt gamma={gamma_li} w=2
xwn_lp1 xcomp.xlat.dn xcomp.xlat.dp xcomp.xlat.x1 vdda nz_lp1 window_noise_pfet gamma={gamma_lp} w=1
xwn_lp2 xcomp.xlat.dp xcomp.xlat.dn xcomp.xlat.x2 vdda nz_lp2 window_noise_pfet gamma={gamma_lp} w=1
xwn_ln1 xcomp.xlat.dn xcomp.xlat.dp 0 0 nz_ln1 window_noise_nfet gamma={gamma_ln} w=0.5
xwn_ln2 xcomp.xlat.dp xcomp.xlat.dn 0 0 nz_ln2 window_noise_nfet gamma={gamma_ln} w=0.5
xwn_lt xcomp.xlat.tl xcomp.xlat.lclkb vdda vdda nz_lt window_noise_pfet gamma={gamma_lt} w=2

* Switches that leave kT/C on a node. The draw for each node is held for a period and
* changes while the switch conducts. Two copies of the switch follow its gate, one with
* the draw across it and one with none, and the difference of their currents is
* injected into the node, which therefore settles at the draw relative to the far side
* of the switch. Taking the difference cancels the copies' gate feedthrough, which would
* otherwise double the switch's own. noise_on stays 0 through the .noise runs below,
* where the copies' own channel noise would reach the node.
.subckt draw_switch_nfet node ref gate nz w=0.42 l=0.5
eref sh_ref 0 ref 0 1
egate sh_gate 0 gate 0 1
edraw sh_draw sh_ref nz 0 1
va sh_draw sh_da 0
vb sh_ref sh_db 0
xa sh_da sh_gate sh_ref 0 sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w + 0.29)} ps={2*(w + 0.29)}
xb sh_db sh_gate sh_ref 0 sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w + 0.29)} ps={2*(w + 0.29)}
bi ref node i = noise_on*(i(va) - i(vb))
.ends

* latch reset switches on X1, X2, DN and DP, drawn early in the reset phase
vnz_x1 nz_x1 0 dc 0 trrandom(2 {period} {sample_draw} {sig_x1} 0)
vnz_x2 nz_x2 0 dc 0 trrandom(2 {period} {sample_draw} {sig_x2} 0)
vnz_dn nz_dn 0 dc 0 trrandom(2 {period} {sample_draw} {sig_dn} 0)
vnz_dp nz_dp 0 dc 0 trrandom(2 {period} {sample_draw} {sig_dp} 0)
xdr_x1 xcomp.xlat.x1 0 xcomp.xlat.lclkb nz_x1 draw_switch_nfet
xdr_x2 xcomp.xlat.x2 0 xcomp.xlat.lclkb nz_x2 draw_switch_nfet
xdr_dn xcomp.xlat.dn 0 xcomp.xlat.lclkb nz_dn draw_switch_nfet
xdr_dp xcomp.xlat.dp 0 xcomp.xlat.lclkb nz_dp draw_switch_nfet

* sampling switches (two fingers a side), drawn early in the track phase
vnz_sp nz_sp 0 dc 0 trrandom(2 {period} {sample_draw} {sig_sample} 0)
vnz_sn nz_sn 0 dc 0 trrandom(2 {period} {sample_draw} {sig_sample} 0)
xdr_sp1 xcomp.sp xcomp.outp2 xcomp.xsam.phi nz_sp draw_switch_nfet l=0.15
xdr_sp2 xcomp.sp xcomp.outp2 xcomp.xsam.phi nz_sp draw_switch_nfet l=0.15
xdr_sn1 xcomp.sn xcomp.outn2 xcomp.xsam.phi nz_sn draw_switch_nfet l=0.15
xdr_sn2 xcomp.sn xcomp.outn2 xcomp.xsam.phi nz_sn draw_switch_nfet l=0.15

* equaliser, drawn while it shorts SP and SN after the decision
vnz_eq nz_eq 0 dc 0 trrandom(2 {period} {equalise_draw} {sig_equalise} 0)
xdr_eq xcomp.sp xcomp.sn xcomp.xsam.eq nz_eq draw_switch_nfet l=0.15

* Known cases, which must give kT/C: 1 MOhm on 100 fF with the slow steps, and four
* reset switches on 200 fF with the latch's windowed drivers and gamma 1 (a channel at
* zero VDS makes 4kT gds).
rcheck_slow check_slow 0 {check_slow_r}
ccheck_slow check_slow 0 {check_slow_c}
xcheck_slow 0 check_slow slow_noise size={sig_check_slow}

vnz_check1 nz_check1 0 pwl(0 0 1 0)
vnz_check2 nz_check2 0 pwl(0 0 1 0)
vnz_check3 nz_check3 0 pwl(0 0 1 0)
vnz_check4 nz_check4 0 pwl(0 0 1 0)
xcheck_sw1 check_fast1 vdda 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcheck_sw2 check_fast2 vdda 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcheck_sw3 check_fast3 vdda 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcheck_sw4 check_fast4 vdda 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ccheck_fast1 check_fast1 0 {check_fast_c}
ccheck_fast2 check_fast2 0 {check_fast_c}
ccheck_fast3 check_fast3 0 {check_fast_c}
ccheck_fast4 check_fast4 0 {check_fast_c}
xwn_check1 check_fast1 vdda 0 0 nz_check1 window_noise_nfet gamma=1 w=0.42
xwn_check2 check_fast2 vdda 0 0 nz_check2 window_noise_nfet gamma=1 w=0.42
xwn_check3 check_fast3 vdda 0 0 nz_check3 window_noise_nfet gamma=1 w=0.42
xwn_check4 check_fast4 vdda 0 0 nz_check4 window_noise_nfet gamma=1 w=0.42

* Operating-point aids, open in the transient: ties that hold the latch metastable with
* its inputs at their track level, and replicas of the devices at their own voltages for
* gamma and gm
vmeta_cm meta_cm 0 dc 0.45
vmeta_hold meta_hold 0 dc 0
bmeta_p xcomp.sp meta_cm i = v(meta_hold)*v(xcomp.sp, meta_cm)
bmeta_n xcomp.sn meta_cm i = v(meta_hold)*v(xcomp.sn, meta_cm)
btie_d xcomp.xlat.dn xcomp.xlat.dp i = v(meta_hold)*v(xcomp.xlat.dn, xcomp.xlat.dp)
btie_x xcomp.xlat.x1 xcomp.xlat.x2 i = v(meta_hold)*v(xcomp.xlat.x1, xcomp.xlat.x2)

bkelvin kelvin 0 v = temper + 273.15

vli_s rli_s 0 dc 0
vli_g rli_g0 0 dc 0
vli_gn rli_g rli_g0 dc 0 ac 1
vli_d rli_dd 0 dc 0 ac 1
rli_sense rli_d rli_dd 1 noisy=0
xrep_li rli_d rli_g rli_s vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vlp_s rlp_s 0 dc 0
vlp_g rlp_g0 0 dc 0
vlp_gn rlp_g rlp_g0 dc 0 ac 1
vlp_d rlp_dd 0 dc 0 ac 1
rlp_sense rlp_d rlp_dd 1 noisy=0
xrep_lp rlp_d rlp_g rlp_s vdda sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

vln_s rln_s 0 dc 0
vln_g rln_g0 0 dc 0
vln_gn rln_g rln_g0 dc 0 ac 1
vln_d rln_dd 0 dc 0 ac 1
rln_sense rln_d rln_dd 1 noisy=0
xrep_ln rln_d rln_g rln_s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

vlt_s rlt_s 0 dc 0
vlt_g rlt_g0 0 dc 0
vlt_gn rlt_g rlt_g0 dc 0 ac 1
vlt_d rlt_dd 0 dc 0 ac 1
rlt_sense rlt_d rlt_dd 1 noisy=0
xrep_lt rlt_d rlt_g rlt_s vdda sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one finger of each preamplifier input pair, one tail unit, one DAC unit
vpi_s rpi_s 0 dc 0
vpi_g rpi_g0 0 dc 0
vpi_gn rpi_g rpi_g0 dc 0 ac 1
vpi_d rpi_dd 0 dc 0 ac 1
rpi_sense rpi_d rpi_dd 1 noisy=0
xrep_pi rpi_d rpi_g rpi_s rpi_s sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.075 as=1.075 pd=5.43 ps=5.43

vpt_s rpt_s 0 dc 0
vpt_g rpt_g0 0 dc 0
vpt_gn rpt_g rpt_g0 dc 0 ac 1
vpt_d rpt_dd 0 dc 0 ac 1
rpt_sense rpt_d rpt_dd 1 noisy=0
xrep_pt rpt_d rpt_g rpt_s rpt_s sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.43 as=0.43 pd=2.43 ps=2.43

vgi_s rgi_s 0 dc 0
vgi_g rgi_g0 0 dc 0
vgi_gn rgi_g rgi_g0 dc 0 ac 1
vgi_d rgi_dd 0 dc 0 ac 1
rgi_sense rgi_d rgi_dd 1 noisy=0
xrep_gi rgi_d rgi_g rgi_s rgi_s sky130_fd_pr__pfet_01v8 L=1 W=2.5 nf=1 ad=0.5375 as=0.5375 pd=2.93 ps=2.93

vgt_s rgt_s 0 dc 0
vgt_g rgt_g0 0 dc 0
vgt_gn rgt_g rgt_g0 dc 0 ac 1
vgt_d rgt_dd 0 dc 0 ac 1
rgt_sense rgt_d rgt_dd 1 noisy=0
xrep_gt rgt_d rgt_g rgt_s rgt_s sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.43 as=0.43 pd=2.43 ps=2.43

vdu_s rdu_s 0 dc 0
vdu_g rdu_g0 0 dc 0
vdu_gn rdu_g rdu_g0 dc 0 ac 1
vdu_d rdu_dd 0 dc 0 ac 1
rdu_sense rdu_d rdu_dd 1 noisy=0
xrep_du rdu_d rdu_g rdu_s 0 sky130_fd_pr__nfet_01v8 L=12 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* one load string of each stage at its output's voltage, for its conductance
epre_load rpre_top 0 xcomp.outp 0 1
vpre_load rpre_top rpre_a 0
xrpre_1 rpre_a rpre_b 0 sky130_fd_pr__res_high_po_0p35 l=62
xrpre_2 rpre_b rpre_c 0 sky130_fd_pr__res_high_po_0p35 l=62
xrpre_3 rpre_c rpre_d 0 sky130_fd_pr__res_high_po_0p35 l=62
xrpre_4 rpre_d 0 0 sky130_fd_pr__res_high_po_0p35 l=62

egain_load rgain_top 0 xcomp.outp2 0 1
vgain_load rgain_top rgain_a 0
xrgain_1 rgain_a rgain_b 0 sky130_fd_pr__res_high_po_0p35 l=124
xrgain_2 rgain_b rgain_c 0 sky130_fd_pr__res_high_po_0p35 l=124
xrgain_3 rgain_c rgain_d 0 sky130_fd_pr__res_high_po_0p35 l=124
xrgain_4 rgain_d 0 0 sky130_fd_pr__res_high_po_0p35 l=124

.control
* KLU breaks .noise
option sparse
let boltzmann = 1.380649e-23

* track phase: CLK low, sampling switches on, latch in reset
delete all
op
set kelvin = "$&v(kelvin)"
set track_sp = "$&v(xcomp.sp)"
set track_inp = "$&v(inp)"
set track_pre_tail = "$&v(xcomp.xpre.tail)"
set track_outp = "$&v(xcomp.outp)"
set track_outn = "$&v(xcomp.outn)"
set track_gain_tail = "$&v(xcomp.xgain.tail)"
set track_outn2 = "$&v(xcomp.outn2)"
set track_vbp = "$&v(vbp)"
set track_vbn = "$&v(vbn)"
set track_dac_drain = "$&v(xcomp.xdac.d5)"
let load_pre = -1
let load_gain = -1
let load_pre = abs(i(vpre_load)/v(xcomp.outp))
let load_gain = abs(i(vgain_load)/v(xcomp.outp2))
set load_pre = "$&load_pre"
set load_gain = "$&load_gain"
if load_pre le 0 | load_gain le 0
  echo "comparator_noise: no load conductance"
  quit 1
end

* kT/C left by each latch reset switch, and by the sampling switches as the part of the
* noise on SP and SN that the second stage's outputs do not carry
noise v(xcomp.xlat.x1) vlevel_p dec 10 1meg 1t
set reset_x1 = "$&onoise_total"
noise v(xcomp.xlat.x2) vlevel_p dec 10 1meg 1t
set reset_x2 = "$&onoise_total"
noise v(xcomp.xlat.dn) vlevel_p dec 10 1meg 1t
set reset_dn = "$&onoise_total"
noise v(xcomp.xlat.dp) vlevel_p dec 10 1meg 1t
set reset_dp = "$&onoise_total"
noise v(xcomp.sp) vlevel_p dec 10 1k 1t
set total_sp = "$&onoise_total"
noise v(xcomp.outp2) vlevel_p dec 10 1k 1t
set total_outp2 = "$&onoise_total"
noise v(xcomp.sn) vlevel_p dec 10 1k 1t
set total_sn = "$&onoise_total"
noise v(xcomp.outn2) vlevel_p dec 10 1k 1t
set total_outn2 = "$&onoise_total"
setplot const
let reset_rms = vector(4)
let reset_rms[0] = $reset_x1
let reset_rms[1] = $reset_x2
let reset_rms[2] = $reset_dn
let reset_rms[3] = $reset_dp
if vecmin(reset_rms) le 0
  echo "comparator_noise: no reset noise figure"
  quit 1
end
let sample_ms = -1
let sample_ms = (($total_sp)^2 - ($total_outp2)^2 + ($total_sn)^2 - ($total_outn2)^2)/2
if sample_ms le 0
  echo "comparator_noise: no kT/C left by the sampling switches"
  quit 1
end
let sample_rms = sqrt(sample_ms)
let figure = sample_rms*1e3
echo "sample_kt_mv_rms = $&figure"
let figure = reset_rms[0]*1e3
echo "reset_x_mv_rms = $&figure"
let figure = reset_rms[2]*1e3
echo "reset_d_mv_rms = $&figure"

* the whole comparator in track on its noisy sources, for comparison
set nm_name = track
set nm_plus = xcomp.sp
set nm_minus = xcomp.sn
set nm_source = vlevel_p
.endc

.include $ROOT/benches/include/noise_measure.sp

.control
* The transient injects no flicker noise and its decisions span a few hundred
* microseconds, so it compares with the part of the spectrum above 10 kHz.
let upper = 0
let index = nm_points - 1
while index > 0 & nm_frequency[index - 1] ge 10k
  let upper = upper + (nm_spectrum[index]^2 + nm_spectrum[index - 1]^2)/2*(nm_frequency[index] - nm_frequency[index - 1])
  let index = index - 1
end
let track_above_10k_mv_rms = -1
let track_above_10k_mv_rms = sqrt(upper)/$nm_gain*1e3
if upper le 0
  echo "comparator_noise: no track noise above 10 kHz"
  quit 1
end
echo "track_above_10k_mv_rms = $&track_above_10k_mv_rms"

setplot const
let boltzmann = 1.380649e-23

* Latch metastable: CLK held high, SP and SN tied to their track level. A .noise run
* after this operating point stopped ngspice with an internal error, so the circuit is
* read afresh before the replicas' runs.
alter vclk_hold dc = $&vccd
alter vmeta_cm dc = $track_sp
alter vmeta_hold dc = 1
op
let split = abs(v(xcomp.xlat.dn) - v(xcomp.xlat.dp)) + abs(v(xcomp.xlat.x1) - v(xcomp.xlat.x2))
if split > 10m
  echo "comparator_noise: no metastable latch (DN, DP and X1, X2 split by $&split V)"
  quit 1
end
if v(xcomp.lclk) < noise_vdda/2
  echo "comparator_noise: LCLK not high with CLK held high"
  quit 1
end
set meta_tl = "$&v(xcomp.xlat.tl)"
set meta_x = "$&v(xcomp.xlat.x1)"
set meta_d = "$&v(xcomp.xlat.dn)"
set meta_lclkb = "$&v(xcomp.xlat.lclkb)"
reset

* replicas at their devices' voltages
alter vpi_s dc = $track_pre_tail
alter vpi_g dc = $track_inp
alter vpi_d dc = $track_outn
alter vpt_s dc = $&noise_vdda
alter vpt_g dc = $track_vbp
alter vpt_d dc = $track_pre_tail
alter vgi_s dc = $track_gain_tail
alter vgi_g dc = $track_outp
alter vgi_d dc = $track_outn2
alter vgt_s dc = $&noise_vdda
alter vgt_g dc = $track_vbp
alter vgt_d dc = $track_gain_tail
alter vdu_g dc = $track_vbn
alter vdu_d dc = $track_dac_drain
alter vli_s dc = $meta_tl
alter vli_g dc = $track_sp
alter vli_d dc = $meta_x
alter vlp_s dc = $meta_x
alter vlp_g dc = $meta_d
alter vlp_d dc = $meta_d
alter vln_g dc = $meta_d
alter vln_d dc = $meta_d
alter vlt_s dc = $&noise_vdda
alter vlt_g dc = $meta_lclkb
alter vlt_d dc = $meta_tl

* Gamma: the kit's white channel noise over 4kT (gm + gds), with gm and gds from the
* gains at 100 kHz, where capacitive feedthrough is still negligible. The white level is
* the lower of the densities at 100 MHz and 1 GHz, because the cross-coupled NMOS still
* shows flicker noise at 100 MHz and the long DAC unit's noise rises 11% above its white
* level by 1 GHz.
foreach name li lp ln lt pi pt gi gt du
  noise v(r{$name}_d, r{$name}_dd) v{$name}_gn dec 1 100k 1g
  setplot previous
  let density = onoise_spectrum[4]
  if onoise_spectrum[3] < density
    let density = onoise_spectrum[3]
  end
  let gain_gate = onoise_spectrum[0]/inoise_spectrum[0]
  set replica_density = "$&density"
  set replica_gm = "$&gain_gate"
  noise v(r{$name}_d, r{$name}_dd) v{$name}_d dec 1 100k 1g
  setplot previous
  let gain_drain = onoise_spectrum[0]/inoise_spectrum[0]
  set replica_gds = "$&gain_drain"
  setplot const
  let gamma = -1
  let gamma = $replica_density^2/(4*boltzmann*$kelvin*($replica_gm + $replica_gds))
  echo "gamma_{$name} = $&gamma"
  if gamma < 0.3 | gamma > 5
    echo "comparator_noise: gamma $&gamma of the {$name} replica is missing or garbled"
    quit 1
  end
  set gamma_{$name} = "$&gamma"
  let density = gamma*4*boltzmann*$kelvin*($replica_gm + $replica_gds)
  set density_{$name} = "$&density"
end

* sizes from each device's density, or 4kT G, over the step
let four_kt = 4*boltzmann*$kelvin
let slow_units = 2*slow_step
let size = sqrt(four_kt/noise_source_r/slow_units)
alterparam sig_source = $&size
let size = sqrt(4*$density_pi/slow_units)
alterparam sig_pre_in = $&size
let size = sqrt(16*$density_pt/slow_units)
alterparam sig_pre_tail = $&size
let size = sqrt(four_kt*$load_pre/slow_units)
alterparam sig_pre_load = $&size
let size = sqrt(4*$density_gi/slow_units)
alterparam sig_gain_in = $&size
let size = sqrt(8*$density_gt/slow_units)
alterparam sig_gain_tail = $&size
let size = sqrt(four_kt*$load_gain/slow_units)
alterparam sig_gain_load = $&size
let size = sqrt(noise_trim_code*$density_du/slow_units)
alterparam sig_dac_p = $&size
let size = sqrt((63 - noise_trim_code)*$density_du/slow_units)
alterparam sig_dac_n = $&size
let size = sqrt(four_kt/check_slow_r/slow_units)
alterparam sig_check_slow = $&size

* the switches' draws
let size = sample_rms
alterparam sig_sample = $&size
let size = sqrt(2)*sample_rms
alterparam sig_equalise = $&size
let size = reset_rms[0]
alterparam sig_x1 = $&size
let size = reset_rms[1]
alterparam sig_x2 = $&size
let size = reset_rms[2]
alterparam sig_dn = $&size
let size = reset_rms[3]
alterparam sig_dp = $&size

alterparam gamma_li = $gamma_li
alterparam gamma_lp = $gamma_lp
alterparam gamma_ln = $gamma_ln
alterparam gamma_lt = $gamma_lt
alterparam noise_on = 1
reset

* LCLK's delay after the CLK source's edge, which places the latch's noise windows
let stop = noise_first_edge + 40n
save xcomp.lclk
tran 10n $&stop
let lclk_rise = -1
let lclk_level = noise_vdda/2
meas tran lclk_rise when v(xcomp.lclk)=lclk_level rise=1
if lclk_rise le noise_first_edge | lclk_rise > noise_first_edge + 50n
  echo "comparator_noise: no LCLK edge within 50 ns of the first clock edge"
  quit 1
end
let figure = (lclk_rise - noise_first_edge)*1e9
echo "lclk_delay_ns = $&figure"
set lclk_delay = "$&figure"
delete all
setplot const

* The latch's windows, one at each judged edge the bench names, from 0.3 ns before LCLK
* rises. Their 50 ps grid sits 25 ps off the slow steps and the clock's breakpoints.
* The draws come from the run's own seed, as trrandom's do.
if $?window_first = 0 | $?window_pitch = 0 | $?window_count = 0
  echo "comparator_noise: the bench names no judged edges for the latch's noise"
  quit 1
end
let window_steps = floor(window_length/window_step + 0.5)
let window_offset = window_step*floor(($lclk_delay*1n - 0.3n)/window_step) + window_step/2
set window_offset = "$&window_offset"
set window_steps = "$&window_steps"
let points_per_window = window_steps + 1
let index = vector(2*$window_count*points_per_window)
let pair = floor(index/2)
let odd = index - 2*pair
let window = floor(pair/points_per_window)
let step = pair - window*points_per_window
let inside = (step gt 0)*(step lt window_steps)
let times = $window_first + window*$window_pitch + window_offset + step*window_step
foreach name li1 li2 lp1 lp2 ln1 ln2 lt check1 check2 check3 check4
  let values = sgauss(index)*inside
  let points = (1 - odd)*times + odd*values
  alter @vnz_{$name}[pwl] = points
end
.endc
