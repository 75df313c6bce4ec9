* bench: comparator_noise
* expect: missing input_mv_rms
* expect: missing trip_clean_mv
* the known comparator with its output inverted
.param stand_sigma = 0.12m
.param stand_offset = -0.25m
.param stand_sign = -1
