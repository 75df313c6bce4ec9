* noise measure, known answer: a sampling switch into 15 fF, its pole above 1 GHz, gives kT/C, 0.5256 mV rms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vin in 0 dc 0.4 ac 1
vgate gate 0 1.8
xswitch in gate hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.12 as=0.24 pd=1.42 ps=2.84
chold hold 0 15f
vref ref 0 0

.control
set num_threads=1
set nm_plus = hold
set nm_minus = ref
set nm_source = vin
set nm_name = input
.endc

.include benches/include/noise_measure.sp

.control
let expect = sqrt(1.380649e-23 * 300.15 / 15e-15) * 1e3
if abs(input_mv_rms / expect - 1) > 0.1
  echo "FAIL: input_mv_rms $&input_mv_rms, expected $&expect"
  quit 1
end
if f40_ghz < 1
  echo "FAIL: the switch pole was not found above 1 GHz ($&f40_ghz GHz)"
  quit 1
end
echo "PASS comp_noise_switch_ktc"
quit 0
.endc
.end
