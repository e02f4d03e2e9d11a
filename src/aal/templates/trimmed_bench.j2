{% macro front(enable="{vdd}", reference="1u", shunt="1e12") -%}
.param servo=1 level={{ vinn }} ts=0 b4=0 b3=0 b2=0 b1=0 b0=0
xdut vdd 0 inp inn ibias en t0 t1 t2 t3 t4 ts trip trimmed_comparator
vdd vdd 0 {vdd}
vinn inn 0 {{ vinn }}
iref ibias 0 {{ reference }}
ven en 0 {{ enable }}
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vts ts 0 {ts*vdd}
* with gain 1, inp follows trip about vdd/2, so an operating point lands on the threshold within offset/gain;
* with gain 0, inp is held at level
vgain gain 0 {servo}
vlevel level 0 {level}
binp inp 0 v=v(level) + v(gain)*(v(trip) - {vdd/2})
.nodeset v(inp)={{ vinn }} v(trip)={vdd/2}
.option klu
* an operating point stops once each node moves less than reltol of its value between iterations; the default
* 1e-3 is 0.55 mV on inp, and at ff -40 C the servo stopped 0.18 mV short at code -31, so it is 1e-5 here
.option reltol=1e-5
{% if shunt == "1e12" -%}
* 1 Tohm from every node to ground, the size of the default gmin: without it most operating points at 27 and
* -40 C fell back to gmin stepping and took twice as long; it moved no threshold of the sign-off by more than
* 2.4 uV and the supply by 2.4 nA
{% endif -%}
.option rshunt={{ shunt }}
{%- endmacro %}
{% macro high() -%}
* the supply's value, kept in a variable because vectors end with their plot
op
let supply_v = v(vdd)
set high = "$&supply_v"
{%- endmacro %}
{% macro code(params) -%}
alter vts dc={{ params.ts }}*$high
alter vt4 dc={{ params.b4 }}*$high
alter vt3 dc={{ params.b3 }}*$high
alter vt2 dc={{ params.b2 }}*$high
alter vt1 dc={{ params.b1 }}*$high
alter vt0 dc={{ params.b0 }}*$high
{%- endmacro %}
{% macro threshold(name) -%}
op
let {{ name }} = (v(inp) - {{ vinn }})*1e3
print {{ name }}
{%- endmacro %}
{% macro search(bits) -%}
* search on the comparator's output alone, inp held at inn; the bits are parameters, so each trial is an
* alterparam and a reset, and a dropped bit is also altered on its source so that the last state needs no reset
alter vgain dc=0
alterparam servo=0
op
let decision_s = v(trip) gt v(vdd)/2
print decision_s
set first = 0
if decision_s gt 0.5
set first = 1
alterparam ts=1
end
{% for bit in bits %}
alterparam b{{ bit }}=1
reset
op
let decision_{{ bit }} = v(trip) gt v(vdd)/2
print decision_{{ bit }}
if decision_{{ bit }} ne $first
alterparam b{{ bit }}=0
alter vt{{ bit }} dc=0
end
{% endfor %}
* end of search
{%- endmacro %}
