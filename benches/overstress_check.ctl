* overstress: terminal voltages of each detector device as a fraction of its rating
* Ratings come from the deck: thick_vgs, thick_vds, thin_vgs, thin_vds, passive_v.

* follower MDP: drain VDDA, gate GP, source INP, body VSS
let vgs = v(xdut.xdet.gp) - v(xdut.inp)
let vgd = v(xdut.xdet.gp) - v(vdda)
let follower_vgs = vecmax(abs(vgs)) / thick_vgs
let follower_vgd = vecmax(abs(vgd)) / thick_vgs
let follower_vgb = vecmax(abs(v(xdut.xdet.gp))) / thick_vgs
let follower_vds = vecmax(abs(v(vdda) - v(xdut.inp))) / thick_vds
let follower_vbs = vecmax(-1*v(xdut.inp))
let gate_min = vecmin(v(xdut.xdet.gp))
let gate_max = vecmax(v(xdut.xdet.gp))
let vgd_min = vecmin(vgd)
let vgs_min = vecmin(vgs)
let inp_max = vecmax(v(xdut.inp))
let rf_in_peak = vecmax(v(rf_in))
echo "overstress $mode: gate $&gate_min to $&gate_max V, VGD down to $&vgd_min V, VGS down to $&vgs_min V"
echo "overstress $mode: INP up to $&inp_max V, RF_IN $&rf_in_peak V peak, follower VBS up to $&follower_vbs V"

* replica MDN
let replica_vgs = vecmax(abs(v(xdut.xdet.gn) - v(xdut.inn))) / thick_vgs
let replica_vgd = vecmax(abs(v(xdut.xdet.gn) - v(vdda))) / thick_vgs
let replica_vds = vecmax(abs(v(vdda) - v(xdut.inn))) / thick_vds

* sinks MSP and MSN: drain INP or INN, gate VBN, source and body VSS
let sink_vds = vecmax(abs(v(xdut.inp))) / thin_vds
let sink_vgd = vecmax(abs(v(xdut.vbn) - v(xdut.inp))) / thin_vgs
let sink_vgs = vecmax(abs(v(xdut.vbn))) / thin_vgs
let replica_sink_vds = vecmax(abs(v(xdut.inn))) / thin_vds

* coupling and filter capacitors, gate bias resistors
let coupling_cap = vecmax(abs(v(rf_in) - v(xdut.xdet.gp))) / passive_v
let filter_cap = vecmax(abs(v(xdut.inp))) / passive_v
let bias_res1 = vecmax(abs(v(xdut.vb) - v(xdut.xdet.rp))) / passive_v
let bias_res2 = vecmax(abs(v(xdut.xdet.rp) - v(xdut.xdet.gp))) / passive_v

echo "overstress $mode: follower VGS $&follower_vgs VGD $&follower_vgd VGB $&follower_vgb VDS $&follower_vds"
echo "overstress $mode: replica VGS $&replica_vgs VGD $&replica_vgd VDS $&replica_vds"
echo "overstress $mode: sink VDS $&sink_vds VGD $&sink_vgd VGS $&sink_vgs, replica sink VDS $&replica_sink_vds"
echo "overstress $mode: coupling cap $&coupling_cap, filter cap $&filter_cap, bias resistors $&bias_res1 $&bias_res2"

compose fractions values $&follower_vgs $&follower_vgd $&follower_vgb $&follower_vds $&replica_vgs $&replica_vgd $&replica_vds $&sink_vds $&sink_vgd $&sink_vgs $&replica_sink_vds $&coupling_cap $&filter_cap $&bias_res1 $&bias_res2
let worst_fraction = vecmax(fractions)
if follower_vbs gt 0.01
  echo "overstress $mode: follower source below its body"
  quit 1
end
