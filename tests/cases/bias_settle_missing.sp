* startup figures must fail: the DAC sense source is missing
.param tramp=20u tpdon=50u trelease=60u tstop=90u
Itail 0 tail pwl(0 0 5u 0 24u 4u 50u 4u 50.01u 0 60u 0 64u 4u 90u 4u)
Vtail tail 0 0
Rtail tail 0 1k
.csparam tramp={tramp} tpdon={tpdon} trelease={trelease} tstop={tstop}
.control
set num_threads=1
tran 10n 90u 0 50n
source benches/startup_figures.ctl
echo "bias_settle_missing: figures were printed without i(vdac)"
quit 0
.endc
.end
