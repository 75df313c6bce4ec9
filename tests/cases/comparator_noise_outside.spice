* bench: comparator_noise
* expect: missing input_mv_rms
* expect: missing trip_clean_mv
* a trip point of +1 mV, outside the ladder
.param stand_sigma = 0.12m
.param stand_offset = -1m
