* slope_comparator's ramp, cut down from its Magic extraction
.subckt slope_comparator vdd vss vin vref ibias en rst trip
X16 xbuf_t ramp xbuf_m xbuf_t sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X85 ramp vss sky130_fd_pr__cap_mim_m3_1 l=32 w=32
X88 ramp vss sky130_fd_pr__cap_mim_m3_1
+ l=32 w=32
X180 ramp rst sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
X373 ramp rst vin vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw3 bout ramp 4.49243e-15
Cw100 ramp rst 2.63025e-15
Cw105 ramp vss 1.9221e-13
Cw107 ramp xbuf_t 5.62651e-15
Cw192 xstage_mir xstage_tail 1.94875e-14
.ends slope_comparator
