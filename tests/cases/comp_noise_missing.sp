* noise measure, must fail: no input source is named

vin in 0 dc 0 ac 1
egain amp 0 in 0 5
rout amp out 62.5k
cout out 0 1p
vref ref 0 0

.control
set num_threads=1
set nm_plus = out
set nm_minus = ref
set nm_name = input
.endc

.include benches/include/noise_measure.sp

.control
echo "input_mv_rms was printed without an input source"
quit 0
.endc
.end
