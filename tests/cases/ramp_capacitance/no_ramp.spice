* slope_comparator with the ramp net under a generated name
.subckt slope_comparator vdd vss vin vref ibias en rst trip
X16 xbuf_t net_48_212_n7 xbuf_m xbuf_t sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X85 net_48_212_n7 vss sky130_fd_pr__cap_mim_m3_1 l=32 w=32
X88 net_48_212_n7 vss sky130_fd_pr__cap_mim_m3_1
+ l=32 w=32
X180 net_48_212_n7 rst sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
X373 net_48_212_n7 rst vin vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw3 bout net_48_212_n7 4.49243e-15
Cw100 net_48_212_n7 rst 2.63025e-15
Cw105 net_48_212_n7 vss 1.9221e-13
Cw107 net_48_212_n7 xbuf_t 5.62651e-15
Cw192 xstage_mir xstage_tail 1.94875e-14
.ends slope_comparator
