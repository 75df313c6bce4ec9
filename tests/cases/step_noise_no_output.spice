* bench: step_noise
* expect: missing wrong_decisions
* the known comparator with DOUT_A stuck low
.param stand_sigma = 0.12m
.param stand_offset = -0.25m
.param stand_sign = 0
