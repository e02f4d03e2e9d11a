{% import "trimmed_bench.j2" as bench with context %}* trimmed_comparator calibration: untrimmed threshold, the search, the residual, and the thresholds at the carries
{{ bench.front() }}
.control
{{ bench.high() }}
let untrimmed_mv = (v(inp) - {{ vinn }})*1e3
print untrimmed_mv

{{ bench.search(bits) }}

* residual at the code found
alter vgain dc=1
{{ bench.threshold("final_mv") }}

* thresholds at the carries, set on the sources without a reset
{% for entry in carries %}
{{ bench.code(entry.params) }}
{{ bench.threshold("th_" ~ entry.name ~ "_mv") }}
{% endfor %}
.endc
.end
