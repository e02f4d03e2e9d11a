{% import "flash_bench.j2" as bench with context %}* flash_adc decision time: steps that end half an LSB past thresholds {{ decisions|join(", ") }}, from each end of the range
{{ bench.front() }}
vin vin 0 pwl(0 {{ ramp.start }} {{ ramp.ms }}m {{ ramp.stop }})
.control
{{ bench.half() }}

* this corner's thresholds, from the slow ramp of the thresholds bench
save v(vin) {% for k in decisions %}v(d{{ k }}) {% endfor %}

tran {{ ramp.step_us }}u {{ ramp.ms }}m 0 {{ ramp.step_us }}u
{% for k in decisions %}
meas tran th{{ k }} find v(vin) when v(d{{ k }})=$half rise=1
let above = th{{ k }} + {{ lsb }}/2
let below = th{{ k }} - {{ lsb }}/2
set above{{ k }} = "$&above"
set below{{ k }} = "$&below"
{% endfor %}

* each step starts {{ step.delay }} ns into the run
{% for k in decisions %}
{% for name, start, end, edge in (("up", vrefn, "above", "rise"), ("down", vrefp, "below", "fall")) %}
alter @vin[pwl] = [ 0 {{ start }} {{ step.delay }}n {{ start }} {{ step.edge }}n ${{ end }}{{ k }} ]
tran 0.5n {{ step.stop }}n 0 {{ step.max }}n
meas tran crossed when v(d{{ k }})=$half {{ edge }}=1
let {{ name }}{{ k }}_ns = (crossed - {{ step.delay }}n)*1e9
set {{ name }}{{ k }} = "$&{{ name }}{{ k }}_ns"
print {{ name }}{{ k }}_ns
{% endfor %}
{% endfor %}
compose times values {% for k in decisions %}$up{{ k }} $down{{ k }} {% endfor %}
let decision_ns = vecmax(times)
print decision_ns
.endc
.end
