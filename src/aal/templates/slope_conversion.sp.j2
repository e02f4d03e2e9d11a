* slope_comparator trip times at codes {{ inputs | map(attribute='code') | join(', ') }} after a {{ reset_us }} us reset
xdut vdd 0 vin vref ibias en rst trip slope_comparator
vdd vdd 0 {vdd}
vref vref 0 {{ vref }}
* the reference models the bias generator, which powers up with the block
iref ibias 0 pulse(0 1u 100n 1n 1n 1 2)
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vrst rst 0 pulse({vdd} 0 {{ release_us }}u 1n 1n 1 2)
vvin vin 0 {{ inputs[0].vin }}
.option klu
* each run stops at its trip, and one that has not tripped by its bound fails its measure and prints no time
.control
{% for input in inputs %}
alter vvin dc={{ input.vin }}
save v(rst) v(trip)
stop when v(trip) < 0.9
tran 4n {{ input.stop_us }}u 0 4n
meas tran release when v(rst)=0.9 fall=1
meas tran trip{{ input.code }} when v(trip)=0.9 fall=1 from={{ release_us }}u
let t_code{{ input.code }} = trip{{ input.code }} - release
print t_code{{ input.code }}
delete all
{% endfor %}
.endc
.end
