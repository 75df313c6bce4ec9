* bench: step_noise
* expect: wrong_decisions = 0 0
* expect: trials = 100 0
* expect: big_wrong = 0 0
* 0.12 mV rms about a trip point of +0.25 mV
.param stand_sigma = 0.12m
.param stand_offset = -0.25m
