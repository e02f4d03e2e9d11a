{% macro front(enable="{vdd}", reference=iref) -%}
* written by aal size flash-adc
xdut vdd 0 vin vrefp vrefn ibias en {{ outputs|join(" ") }} flash_adc
vdd vdd 0 {vdd}
vrefp vrefp 0 {{ vrefp }}
vrefn vrefn 0 {{ vrefn }}
iref ibias 0 {{ reference }}
ven en 0 {{ enable }}
.option klu
{%- endmacro %}
{% macro half() -%}
* the supply's value, kept in a variable because vectors end with their plot
op
let half_v = v(vdd)/2
set half = "$&half_v"
{%- endmacro %}
