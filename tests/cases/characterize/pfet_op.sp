* pfet_01v8, one 5 um finger at L 1 um, operating points at two table biases
vm d d1 0
x1 d1 g 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1
vg g 0 -1.2
vd d 0 -0.9

.control
save i(vm) @m.x1.msky130_fd_pr__pfet_01v8[gm] @m.x1.msky130_fd_pr__pfet_01v8[gds] @m.x1.msky130_fd_pr__pfet_01v8[vth]
save @m.x1.msky130_fd_pr__pfet_01v8[cgg] @m.x1.msky130_fd_pr__pfet_01v8[cgd] @m.x1.msky130_fd_pr__pfet_01v8[cdd]
save @m.x1.msky130_fd_pr__pfet_01v8[cgso] @m.x1.msky130_fd_pr__pfet_01v8[cgdo] @m.x1.msky130_fd_pr__pfet_01v8[cdg]
op
print all
alter vg -0.6
alter vd -1.5
op
print all
.endc
.end
