* bench: comparator_noise
* expect: input_mv_rms = 0.06 0.018
* expect: held_input_mv_rms = 0.06 0.012
* expect: trip_mv = -0.3 0.04
* expect: trip_clean_mv = -0.3 0.021
* half the noise about a trip point of -0.3 mV
.param stand_sigma = 0.06m
.param stand_offset = 0.3m
