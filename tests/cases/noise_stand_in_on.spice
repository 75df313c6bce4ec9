* the stand-ins' noise switched on where the benches inject theirs, with the gain and
* window offset that the injection would set
.control
set nm_gain = 64
set window_offset = 5e-9
alterparam noise_on = 1
reset
.endc
