* bench: step_noise
* expect: wrong_decisions = 100 0
* expect: wrong_plus_1mv = 50 0
* expect: wrong_minus_1mv = 50 0
* an input lag of 1 us, so every 1 mV decision still sees the 300 mV step
.param stand_tau = 1u
