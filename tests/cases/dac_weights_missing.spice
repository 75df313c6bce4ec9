* No trim DAC at all for the dac_weights measurement, which must print no figure
* bench: dac_weights
* expect: missing worst_error_lsb
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends
