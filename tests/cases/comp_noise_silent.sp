* noise measure, must fail: the output network is noiseless, so the analysis measured nothing

vin in 0 dc 0 ac 1
egain amp 0 in 0 5
rout amp out 62.5k noisy=0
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
echo "input_mv_rms was printed for a silent circuit"
quit 0
.endc
.end
