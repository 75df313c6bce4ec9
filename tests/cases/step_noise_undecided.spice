* bench: step_noise
* expect: missing wrong_decisions
* the known comparator with DECIDED that never rises
.param stand_sigma = 0.12m
.param stand_offset = -0.25m
.param stand_decides = 0
