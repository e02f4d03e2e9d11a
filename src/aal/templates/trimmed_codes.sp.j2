{% import "trimmed_bench.j2" as bench with context %}* trimmed_comparator thresholds at all 63 codes, nominal
{{ bench.front() }}
.control
{{ bench.high() }}
{% for entry in codes %}
{{ bench.code(entry.params) }}
{{ bench.threshold("th_" ~ entry.name ~ "_mv") }}
{% endfor %}
.endc
.end
