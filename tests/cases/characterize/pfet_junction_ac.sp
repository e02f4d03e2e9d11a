* pfet_01v8, drain capacitance at 1 MHz of single fingers at VSD 0.5 V, with gate and bulk at the source
x1 d1 0 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1
x2 d2 0 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
x3 d3 0 0 0 sky130_fd_pr__pfet_01v8 w=5 l=4 ad=0.725 as=0.725 pd=5.29 ps=5.29
x4 d4 0 0 0 sky130_fd_pr__pfet_01v8 w=8.4 l=1
x5 d5 0 0 0 sky130_fd_pr__pfet_01v8 w=8.4 l=1 ad=1.218 as=1.218 pd=8.69 ps=8.69
x6 d6 0 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
v1 d1 0 dc -0.5 ac 1
v2 d2 0 dc -0.5 ac 1
v3 d3 0 dc -0.5 ac 1
v4 d4 0 dc -0.5 ac 1
v5 d5 0 dc -0.5 ac 1
v6 d6 0 dc -0.5 ac 1

.control
op
print @m.x2.msky130_fd_pr__pfet_01v8[capbd] @m.x3.msky130_fd_pr__pfet_01v8[capbd]
ac lin 1 1e6 1e6
let c1 = -imag(i(v1)) / (2 * pi * 1e6)
let c2 = -imag(i(v2)) / (2 * pi * 1e6)
let c3 = -imag(i(v3)) / (2 * pi * 1e6)
let c4 = -imag(i(v4)) / (2 * pi * 1e6)
let c5 = -imag(i(v5)) / (2 * pi * 1e6)
let c6 = -imag(i(v6)) / (2 * pi * 1e6)
print c1 c2 c3 c4 c5 c6
.endc
.end
