* bench: comparator_noise
* expect: missing input_mv_rms
* the known comparator holding its input on the falling clock edge
.param stand_sigma = 0.12m
.param stand_offset = -0.25m
.param stand_edge = -1
