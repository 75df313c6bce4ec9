* bench: comparator_noise
* expect: missing input_mv_rms
* expect: missing held_input_mv_rms
* the known comparator without its noise
.param stand_offset = -0.25m
