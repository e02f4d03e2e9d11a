{% import "trimmed_bench.j2" as bench with context %}* trimmed_comparator drift: the search at 27 C, then the threshold with that code held at {{ temps | join(" and ") }} C
{{ bench.front() }}
.control
option temp=27
{{ bench.high() }}
{{ bench.search(bits) }}

alter vgain dc=1
{{ bench.threshold("final_mv") }}
{% for temp in temps %}

option temp={{ temp }}
{{ bench.threshold("held_" ~ ("m" ~ (-temp) if temp < 0 else "p" ~ temp) ~ "_mv") }}
{% endfor %}
.endc
.end
