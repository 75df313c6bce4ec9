* level_shifter_crossing: static leakage in each input state and edge delays, both directions of crossing

.param state = 0
.param rsource = 3k
.param edge = 0.2n
.param trise = 10n
.param tfall = 25n

* up crosses from VCCD into VDDA, down from VDDA into VCCD; each shifter has supplies of its own
vup_i up_i 0 {vccd}
vup_o up_o 0 {vdd}
vdown_i down_i 0 {vdd}
vdown_o down_o 0 {vccd}

* inputs as a logic cell drives them: 0.2 ns edges behind 3 kOhm, starting low (state 0) or high
vup_src up_src 0 pwl(0 {state*vccd} {trise} {state*vccd} {trise+edge} {(1-state)*vccd}
+ {tfall} {(1-state)*vccd} {tfall+edge} {state*vccd})
rup_src up_src up_a {rsource}
vdown_src down_src 0 pwl(0 {state*vdd} {trise} {state*vdd} {trise+edge} {(1-state)*vdd}
+ {tfall} {(1-state)*vdd} {tfall+edge} {state*vdd})
rdown_src down_src down_a {rsource}

xup up_a up_y up_yb up_i up_o 0 level_shifter
xdown down_a down_y down_yb down_i down_o 0 level_shifter

* next stages: 5 fF of wire and a minimum inverter on each output, on supplies apart from the shifters'
vup_l up_l 0 {vdd}
vdown_l down_l 0 {vccd}
cup_y up_y 0 5f
cup_yb up_yb 0 5f
cdown_y down_y 0 5f
cdown_yb down_yb 0 5f
xup_yp up_yn up_y up_l up_l sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xup_yn up_yn up_y 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1
xup_ybp up_ybn up_yb up_l up_l sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xup_ybn up_ybn up_yb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1
xdown_yp down_yn down_y down_l down_l sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xdown_yn down_yn down_y 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1
xdown_ybp down_ybn down_yb down_l down_l sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xdown_ybn down_ybn down_yb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1

.include $ROOT/benches/include/level_shifter_measure.sp
.end
