* slope_comparator supply current, enabled, ramp in reset at mid-scale
xdut vdd 0 vin vref ibias en rst trip slope_comparator
vdd vdd 0 {vdd}
vref vref 0 {{ vref }}
iref ibias 0 1u
ven en 0 {vdd}
vrst rst 0 {vdd}
vvin vin 0 {{ inputs[2].vin }}
.control
op
let idd_ua = -i(vdd)*1e6
print idd_ua
.endc
.end
