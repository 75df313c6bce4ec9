* startup figures must fail: the tail current still climbs at the end of the release window
.param tramp=20u tpdon=50u trelease=60u tstop=90u
Itail 0 tail pwl(0 0 5u 0 24u 4u 50u 4u 50.01u 0 60u 0 90u 4u)
Vtail tail 0 0
Idac 0 dac pwl(0 0 2u 0 22u 1u 50u 1u 50.01u 0 60u 0 63u 1u 90u 1u)
Vdac dac 0 0
Rtail tail 0 1k
Rdac dac 0 1k
.csparam tramp={tramp} tpdon={tpdon} trelease={trelease} tstop={tstop}
.control
set num_threads=1
tran 10n 90u 0 50n
source benches/startup_figures.ctl
echo "bias_settle_unsettled: figures were printed for an unsettled current"
quit 0
.endc
.end
