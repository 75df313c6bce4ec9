* noise measure, must fail: a bare resistor is flat to 1 THz, so the spectrum never falls 40 dB

vin in 0 dc 0 ac 1
rin in 0 1k noisy=0
egain amp 0 in 0 5
rout amp out 62.5k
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
quit 0
.endc
.end
