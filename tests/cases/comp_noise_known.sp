* noise measure, known answer: gain 5 into 62.5 kOhm and 1 pF gives kT/C at the output, 0.01287 mV rms at the input

.temp 27
vin in 0 dc 0 ac 1
rin in 0 1k noisy=0
egain amp 0 in 0 5
rout amp out 62.5k
cout out 0 1p
vref ref 0 0

.control
set num_threads=1
set nm_plus = out
set nm_minus = ref
set nm_source = vin
set nm_name = input
.endc

.include benches/include/noise_measure.sp

.control
let expect = sqrt(1.380649e-23 * 300.15 / 1e-12) / 5 * 1e3
if abs(input_mv_rms / expect - 1) > 0.02
  echo "FAIL: input_mv_rms $&input_mv_rms, expected $&expect"
  quit 1
end
if abs(gain_1k - 5) > 0.01
  echo "FAIL: gain $&gain_1k, expected 5"
  quit 1
end
echo "PASS comp_noise_known"
quit 0
.endc
.end
