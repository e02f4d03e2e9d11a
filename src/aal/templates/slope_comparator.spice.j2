* slope_comparator: the ota5t stage with a ramp buffer, a regulated ramp reference and an inverter, written by aal size slope-comparator from {{ source }}
{{ stage }}
{% for name, lines in amplifiers.items() %}
* {{ name }}: five-transistor amplifier, pmos pair and tail from ibias
.subckt {{ name }} vdd vss inp inn out ibias en_b
{% for line in lines %}{{ line }}
{% endfor %}.ends {{ name }}
{% endfor %}
.subckt slope_comparator vdd vss vin vref ibias en rst trip
{% for label, lines in groups.items() %}
* {{ label }}
{% for line in lines %}{{ line }}
{% endfor %}{% endfor %}.ends slope_comparator
