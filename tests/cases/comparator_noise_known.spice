* bench: comparator_noise
* expect: input_mv_rms = 0.12 0.03
* expect: held_input_mv_rms = 0.12 0.024
* expect: trip_mv = 0.25 0.05
* expect: trip_clean_mv = 0.26 0.001
* 0.12 mV rms about a trip point of +0.25 mV
.param stand_sigma = 0.12m
.param stand_offset = -0.25m
