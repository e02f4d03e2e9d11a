* slope_comparator supply current while disabled, reference off, ramp in reset
xdut vdd 0 vin vref ibias 0 rst trip slope_comparator
vdd vdd 0 {vdd}
vref vref 0 {{ vref }}
vrst rst 0 {vdd}
vvin vin 0 {{ inputs[2].vin }}
.control
op
let ipd_na = -i(vdd)*1e9
print ipd_na
.endc
.end
