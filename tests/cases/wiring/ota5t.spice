* ota5t, a hand-written extraction for the wiring sum
.subckt ota5t vdd vss inp inn out ibias en
X0 out inn tail tail sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X1 mir inp tail tail sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X2 out mir vss vss sky130_fd_pr__nfet_01v8 ad=0.6235 pd=4.59 as=0.6235 ps=4.59 w=4.3 l=4
X3 vss mir mir vss sky130_fd_pr__nfet_01v8 ad=0.6235 pd=4.59 as=1.247 ps=9.18 w=4.3 l=4
Cw0 en en_b 3.1e-15
Cw1 inn out 1.5e-14
Cw2 mir out 2e-15
Cw3 out vss 4f
Cw4 inp mir 1.4e-14
Cw5 mir tail 0.02p
Cw6 mir vss
+ 9e-15
Cw7 outer vss 5e-15
Cw8 vss out__1 1e-15
Cw9 mirror tail 7e-15
Cw10 tail vss 3e-13
.ends ota5t
