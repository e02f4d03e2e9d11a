{% import "flash_bench.j2" as bench with context %}* flash_adc supply current at inputs of {{ inputs|join(", ") }} V, and the current drawn from vrefp
{{ bench.front() }}
vin vin 0 {{ inputs[0] }}
.control
{% for input in inputs %}
alter vin dc={{ input }}
op
let idd_ua = -i(vdd)*1e6
print idd_ua
{% if loop.first %}
let iref_ua = -i(vrefp)*1e6
print iref_ua
{% endif %}
{% endfor %}
.endc
.end
