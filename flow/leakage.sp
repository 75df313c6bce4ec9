* trim_search routed netlist held in power-down, VCCD current at typical

* models.spice loads the kit and its cells, routed.spice is the flow's netlist
.include models.spice
.include routed.spice
.temp 27
.options reltol=1e-4

* PD is pulled from VCCD so that its current counts too
vccd vccd 0 1.8
rpd vccd pd 100
rclk clk 0 100
rdout dout 0 1k
rthr0 thr0 0 1k
rthr1 thr1 0 1k

xlogic clk pd dout thr0 thr1 trim0 trim1 trim2 trim3 trim4 trim5 search ready vccd 0 trim_search_routed

.control
set num_threads=1
save i(vccd) v(ready) v(search)
tran 10n 2u

let supply = 1e30
meas tran supply avg i(vccd) from=1u to=2u
let ready_v = 1e30
meas tran ready_v find v(ready) at=2u
let search_v = -1e30
meas tran search_v find v(search) at=2u
if supply gt 1e29 | ready_v gt 1e29 | search_v lt -1e29
  echo "leakage: a measure failed"
  quit 1
end

* in reset the search is pending and nothing is ready
if ready_v gt 0.9 | search_v lt 0.9
  echo "leakage: the logic is not held in reset, READY $&ready_v V, SEARCH $&search_v V"
  quit 1
end

let leakage_na = -supply*1e9
echo "leakage_na = $&leakage_na"
quit 0
.endc
.end
