* slope_comparator supply current with out high after the trip at code {{ inputs[0].code }}
xdut vdd 0 vin vref ibias en rst trip slope_comparator
vdd vdd 0 {vdd}
vref vref 0 {{ vref }}
* the reference models the bias generator, which powers up with the block
iref ibias 0 pulse(0 1u 100n 1n 1n 1 2)
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vrst rst 0 pulse({vdd} 0 {{ release_us }}u 1n 1n 1 2)
vvin vin 0 {{ inputs[0].vin }}
.option klu
* the window starts once the inverter's edge has passed and averages out the supply's ripple
.control
save v(rst) v(trip) v(xdut.out) i(vdd)
tran 4n {{ tripped.stop_us }}u 0 4n
meas tran t_trip when v(trip)=0.9 fall=1 from={{ release_us }}u
let held_from = t_trip + {{ tripped.from_us }}e-6
let held_to = t_trip + {{ tripped.to_us }}e-6
meas tran idd_held avg i(vdd) from=$&held_from to=$&held_to
meas tran out_held min v(xdut.out) from=$&held_from to=$&held_to
let idd_tripped_ua = -idd_held*1e6
let out_tripped_v = out_held
print idd_tripped_ua
print out_tripped_v
.endc
.end
