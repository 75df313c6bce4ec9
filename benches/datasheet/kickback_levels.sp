* kickback_levels: comparator with its bias, 100 kOhm sources, inputs of 1 to 300 mV of both signs

.include $ROOT/spice/comparator.spice

.param vcm = 0.28
.param tr = 10n

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* bias, powered up from the start
vpd pd_l 0 0
xls_pd pd_l pd_a pdb_a vccd vdda 0 level_shifter
xbias vdda 0 pd_a pdb_a vbp vbn vb bias

* clock: 1 MHz with 1 ns edges from the logic domain, shifted into VDDA
vclk clk_src 0 pulse(0 {vccd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk_l 100
xls_clk clk_l clk_a clkb_a vccd vdda 0 level_shifter

* trim code 32 (T5 only), SEARCH low
vlo lo 0 0
vhi hi 0 {vccd}
xls_t0 lo t0 t0b vccd vdda 0 level_shifter
xls_t1 lo t1 t1b vccd vdda 0 level_shifter
xls_t2 lo t2 t2b vccd vdda 0 level_shifter
xls_t3 lo t3 t3b vccd vdda 0 level_shifter
xls_t4 lo t4 t4b vccd vdda 0 level_shifter
xls_t5 hi t5 t5b vccd vdda 0 level_shifter
xls_search lo search searchb vccd vdda 0 level_shifter

* differential input, 5 us a level: +1, -1, +3, -3, ... +300, -300 mV
vdp vd 0 pwl(
+ 0 1m
+ 5u 1m {5u+tr} -1m
+ 10u -1m {10u+tr} 3m
+ 15u 3m {15u+tr} -3m
+ 20u -3m {20u+tr} 10m
+ 25u 10m {25u+tr} -10m
+ 30u -10m {30u+tr} 30m
+ 35u 30m {35u+tr} -30m
+ 40u -30m {40u+tr} 100m
+ 45u 100m {45u+tr} -100m
+ 50u -100m {50u+tr} 300m
+ 55u 300m {55u+tr} -300m )

* 100 kOhm sources, each half of the difference about the common mode
bsp srcp 0 v = {vcm} + 0.5*v(vd)
bsn srcn 0 v = {vcm} - 0.5*v(vd)
rsrcp srcp inp 100k
rsrcn srcn inn 100k

xcomp vdda 0 inp inn vbp vbn clk_a pd_a t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search searchb
+ dout_a decided comparator
xls_dout dout_a dout doutb vdda vccd 0 level_shifter
cdout dout 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(srcp) v(srcn) v(xcomp.outp) v(xcomp.outn)
* the kickback bench's step control
tran 2n 60.2u
let kick_p = v(inp) - v(srcp)
let kick_n = v(inn) - v(srcn)
let out_p = v(xcomp.outp)
let out_n = v(xcomp.outn)

* two whole periods per level, 3 us after each step
compose kb_start values 3u 8u 13u 18u 23u 28u 33u 38u 43u 48u 53u 58u
let kb_len = 2u
set kb_levels = ( p1 m1 p3 m3 p10 m10 p30 m30 p100 m100 p300 m300 )
.endc

.include $ROOT/benches/include/kickback_measure.sp
.end
