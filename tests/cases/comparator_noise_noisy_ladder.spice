* bench: comparator_noise
* expect: missing trip_clean_mv
* expect: missing input_mv_rms
* 0.3 mV rms already on during the ladder, whose decisions then go back and forth
.param stand_sigma = 0.3m
.param stand_offset = -0.25m
.param noise_on = 1
