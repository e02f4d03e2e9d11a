* {{ cell }}: 4-bit flash, a res_high_po ladder and fifteen comparators, written by aal size flash-adc from {{ source }}
.subckt {{ comparator_cell }} {{ comparator_ports }}
{% for label, lines in comparator.items() %}
* {{ label }}
{% for line in lines %}{{ line }}
{% endfor %}{% endfor %}.ends {{ comparator_cell }}

.subckt {{ cell }} {{ ports }}
{% for label, lines in top.items() %}
* {{ label }}
{% for line in lines %}{{ line }}
{% endfor %}{% endfor %}.ends {{ cell }}
