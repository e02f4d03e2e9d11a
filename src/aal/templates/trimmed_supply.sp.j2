{% import "trimmed_bench.j2" as bench with context %}* trimmed_comparator supply current, enabled, inp {{ offset }} V above and below the threshold at codes -31 and +31
{{ bench.front() }}
.control
{{ bench.high() }}
{% for entry in full %}
{{ bench.code(entry.params) }}
alter vgain dc=1
alter vlevel dc={{ vinn }}
op
let above = v(inp) + {{ offset }}
let below = v(inp) - {{ offset }}
set above = "$&above"
set below = "$&below"
alter vgain dc=0
alter vlevel dc=$above
op
let idd_ua = -i(vdd)*1e6
print idd_ua
alter vlevel dc=$below
op
let idd_ua = -i(vdd)*1e6
print idd_ua
{% endfor %}
.endc
.end
