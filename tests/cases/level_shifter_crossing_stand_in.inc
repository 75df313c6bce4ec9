* Stand-in shifter core and load devices for the level_shifter_crossing cases
* The output current of VDDO is v(VDDO) times glow (A low) or ghigh (A high), and VDDI gives 20 pA.
* Two lines copy A with 200 and 500 ps of delay, Y is their AND and YB their NOR.
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1
cg g s 1f
rd d s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1
cg g s 1f
rd d s 1g
.ends

.subckt stand_in_shifter A Y YB VDDI VDDO VSS
cin A VSS 2f
e1 s1 VSS A VSS 1
r1 s1 m1 50
t1 m1 VSS d1 VSS z0=50 td=200p
r1d d1 VSS 50
e2 s2 VSS A VSS 1
r2 s2 m2 50
t2 m2 VSS d2 VSS z0=50 td=500p
r2d d2 VSS 50
bh1 h1 VSS v = 0.5*(1 + tanh((4*v(d1, VSS) - v(VDDI, VSS))/0.4))
bh2 h2 VSS v = 0.5*(1 + tanh((4*v(d2, VSS) - v(VDDI, VSS))/0.4))
bhs hs VSS v = 0.5*(1 + tanh((2*v(A, VSS) - v(VDDI, VSS))/0.4))
by Y VSS v = v(VDDO, VSS)*v(h1, VSS)*v(h2, VSS)
byb YB VSS v = v(VDDO, VSS)*(1 - v(h1, VSS))*(1 - v(h2, VSS))
bo VDDO VSS i = v(VDDO, VSS)*(glow + (ghigh - glow)*v(hs, VSS))
ii VDDI VSS 20p
.ends
