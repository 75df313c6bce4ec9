* the stand-ins' noise switched on where the benches inject theirs
.control
alterparam noise_on = 1
reset
.endc
