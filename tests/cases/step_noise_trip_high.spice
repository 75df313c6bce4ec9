* bench: step_noise
* expect: wrong_plus_1mv = 50 0
* expect: wrong_minus_1mv = 0 0
* expect: wrong_decisions = 50 0
* a trip point of +1.5 mV, so every +1 mV step reads 0
.param stand_offset = -1.5m
