{% import "flash_bench.j2" as bench with context %}* flash_adc current from vdd and vrefp together while disabled, bias current off
{{ bench.front(enable="0", reference="0") }}
vin vin 0 {{ inputs[1] }}
.control
op
let ipd_na = (-i(vdd) - i(vrefp))*1e9
print ipd_na
.endc
.end
