* trimmed_comparator: the ota5t stage with a sign-magnitude current trim and an inverter, written by aal size trimmed-comparator from {{ source }}
{{ stage }}
.subckt trimmed_comparator {{ ports }}
{% for label, lines in groups.items() %}
* {{ label }}
{% for line in lines %}{{ line }}
{% endfor %}{% endfor %}.ends trimmed_comparator
