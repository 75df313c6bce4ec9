* overstress: detector device voltages at the absolute maximum RF input, active and in power-down (run outside CI, VDDA 1.9 V)

* absolute maximum available power at the match input
.param prf_dbm = -10
.param emf = {sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param pd_level = 0
.param tpulse = 2.5u
.param tlen = 1.5u
.csparam tpulse = {tpulse}
.csparam emf = {emf}
.csparam tlen = {tlen}

* supplies and the power-down request from the logic domain, held for the whole run
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vpd pd_src 0 {pd_level*vccd}
rpd pd_src pdin 1k
xshift pdin pd pdb vccd vdda 0 level_shifter

* bias, detector, and its load: the preamplifier and the trim DAC at code 32, SEARCH low
xbias vdda 0 pd pdb vbp vbn vb bias
xdet vdda 0 rf_in vb vbn inp inn envelope_detector
xpre vdda 0 inp inn outp outn vbp preamp
vhigh high 0 {vdd}
xdac 0 vbn outp outn 0 0 0 0 0 high high high high high high 0 0 high trim_dac

* carrier: 50 Ohm source and the lossless L match of Q 10, gated as in the receive bench
venv env 0 pwl(0 0 {tpulse} 0 {tpulse+1n} 1 {tpulse+tlen} 1 {tpulse+tlen+1n} 0)
brf emf_node 0 v = {emf}*v(env)*sin(2*3.14159265358979*868e6*time)
rsrc emf_node match 50
lmatch match rf_in 92n
cmatch rf_in 0 297f

.control
set num_threads=1
save v(rf_in) v(vdda) v(xdet.gp) v(xdet.rp) v(xdet.gn) v(inp) v(inn) v(vb) v(vbn) v(outp) v(outn)

* Ratings, from the SKY130 PDK documentation, Device Details: "5.0V/10.5V NMOS FET",
* "1.8V NMOS FET", "1.8V PMOS FET", "MiM Capacitor" and "P+ poly precision resistors", each under
* "Operating Voltages where SPICE models are valid". A gate voltage of either sign is
* held to the VGS range.
let thick_vgs = 5.5
let thick_vds = 11.0
let thin_vgs = 1.95
let thin_vds = 1.95
let passive_v = 5.0
let tstop = tpulse + tlen + 0.5u

* one run active, then one in power-down
let pd = 0
while pd le 1
  if pd eq 0
    set mode = active
  else
    set mode = powerdown
    alterparam pd_level = 1
    reset
    destroy all
  end

  * A failed let keeps the old value, so the last run's results are dropped first.
  unlet follower_vgs follower_vgd follower_vgb follower_vds follower_vbs replica_vgs replica_vgd replica_vds sink_vds sink_vgd sink_vgs replica_sink_vds preamp_vgd preamp_replica_vgd coupling_cap filter_cap bias_res1 bias_res2 fractions entries worst_fraction vgd_min rf_in_peak reached

  * The carrier is sampled at 23 points a cycle, so its peaks are not missed.
  tran 0.1n $&tstop 0 50p
  let reached = vecmax(time)
  * follower MDP: drain VDDA, gate GP, source INP, body VSS
  let vgs = v(xdet.gp) - v(inp)
  let vgd = v(xdet.gp) - v(vdda)
  let follower_vgs = vecmax(abs(vgs)) / thick_vgs
  let follower_vgd = vecmax(abs(vgd)) / thick_vgs
  let follower_vgb = vecmax(abs(v(xdet.gp))) / thick_vgs
  let follower_vds = vecmax(abs(v(vdda) - v(inp))) / thick_vds
  let follower_vbs = vecmax(-1*v(inp))
  let gate_min = vecmin(v(xdet.gp))
  let gate_max = vecmax(v(xdet.gp))
  let vgd_min = vecmin(vgd)
  let vgs_min = vecmin(vgs)
  let inp_max = vecmax(v(inp))
  let rf_in_peak = vecmax(v(rf_in))
  echo "overstress $mode: gate $&gate_min to $&gate_max V, VGD down to $&vgd_min V, VGS down to $&vgs_min V"
  echo "overstress $mode: INP up to $&inp_max V, RF_IN $&rf_in_peak V peak, follower VBS up to $&follower_vbs V"

  * replica MDN
  let replica_vgs = vecmax(abs(v(xdet.gn) - v(inn))) / thick_vgs
  let replica_vgd = vecmax(abs(v(xdet.gn) - v(vdda))) / thick_vgs
  let replica_vds = vecmax(abs(v(vdda) - v(inn))) / thick_vds

  * sinks MSP and MSN: drain INP or INN, gate VBN, source and body VSS
  let sink_vds = vecmax(abs(v(inp))) / thin_vds
  let sink_vgd = vecmax(abs(v(vbn) - v(inp))) / thin_vgs
  let sink_vgs = vecmax(abs(v(vbn))) / thin_vgs
  let replica_sink_vds = vecmax(abs(v(inn))) / thin_vds

  * preamplifier input pair: gate INP or INN, drain OUTN or OUTP
  let preamp_vgd = vecmax(abs(v(inp) - v(outn))) / thin_vgs
  let preamp_replica_vgd = vecmax(abs(v(inn) - v(outp))) / thin_vgs

  * coupling and filter capacitors, gate bias resistors
  let coupling_cap = vecmax(abs(v(rf_in) - v(xdet.gp))) / passive_v
  let filter_cap = vecmax(abs(v(inp))) / passive_v
  let bias_res1 = vecmax(abs(v(vb) - v(xdet.rp))) / passive_v
  let bias_res2 = vecmax(abs(v(xdet.rp) - v(xdet.gp))) / passive_v

  echo "overstress $mode: follower VGS $&follower_vgs VGD $&follower_vgd VGB $&follower_vgb VDS $&follower_vds"
  echo "overstress $mode: replica VGS $&replica_vgs VGD $&replica_vgd VDS $&replica_vds"
  echo "overstress $mode: sink VDS $&sink_vds VGD $&sink_vgd VGS $&sink_vgs, replica sink VDS $&replica_sink_vds"
  echo "overstress $mode: preamplifier input VGD $&preamp_vgd, replica side $&preamp_replica_vgd"
  echo "overstress $mode: coupling cap $&coupling_cap, filter cap $&filter_cap, bias resistors $&bias_res1 $&bias_res2"

  compose fractions values $&follower_vgs $&follower_vgd $&follower_vgb $&follower_vds $&replica_vgs $&replica_vgd $&replica_vds $&sink_vds $&sink_vgd $&sink_vgs $&replica_sink_vds $&preamp_vgd $&preamp_replica_vgd $&coupling_cap $&filter_cap $&bias_res1 $&bias_res2
  * compose leaves out a value that failed, so the count shows a missing node
  let entries = 0
  let entries = length(fractions)
  if entries ne 17
    echo "overstress $mode: $&entries of 17 rating fractions, so a probed node is missing"
    quit 1
  end
  let worst_fraction = vecmax(fractions)
  if reached lt tstop - 1n
    echo "overstress $mode: the transient stopped at $&reached s"
    quit 1
  end
  if rf_in_peak lt emf
    echo "overstress $mode: RF_IN peaks at $&rf_in_peak V, below the source's EMF, so the carrier did not arrive"
    quit 1
  end
  if follower_vbs gt 0.01
    echo "overstress $mode: follower source below its body"
    quit 1
  end
  if worst_fraction gt 1
    echo "overstress $mode: a device exceeds its rating, at $&worst_fraction of it"
    quit 1
  end
  echo "{$mode}_worst_fraction = $&worst_fraction"
  echo "{$mode}_follower_vgd_min = $&vgd_min"
  echo "{$mode}_rf_in_peak_v = $&rf_in_peak"
  let pd = pd + 1
end
.endc
.end
