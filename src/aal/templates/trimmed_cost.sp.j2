{% import "trimmed_bench.j2" as bench with context %}* trimmed_comparator cost of the trim to the stage: open-loop gain and unity-gain frequency from inp to out into {{ cload }} pF, the phase margin of the loop through inn, and the supply, at the threshold of codes {{ cost | map(attribute="name") | join(", ") }}
{{ bench.front() }}
* the load of the stage's own gain and ugf rows, on the stage's output inside the block
cload xdut.out 0 {{ cload }}p
.control
{{ bench.high() }}
{% for entry in cost %}
{{ bench.code(entry.params) }}
alter vgain dc=1
alter vlevel dc={{ vinn }}
alter @vlevel[acmag] = 0
op
let idd_{{ entry.name }}_ua = -i(vdd)*1e6
print idd_{{ entry.name }}_ua
* inp held at the threshold with the servo open, then a small signal on it alone
let held = v(inp)
set held = "$&held"
alter vgain dc=0
alter vlevel dc=$held
alter @vlevel[acmag] = 1
alter @vinn[acmag] = 0
ac dec 40 10 1g
meas ac gain_{{ entry.name }}_db find vdb(xdut.out) at=10
meas ac ugf_{{ entry.name }}_hz when vdb(xdut.out)=0 fall=1
* the stage's phase margin row closes the loop on inn, so the loop's phase is read from inn, inverted, made
* continuous before it is read so that no wrap at 180 degrees is interpolated across
alter @vlevel[acmag] = 0
alter @vinn[acmag] = 1
ac dec 40 10 1g
let phase = cph(-v(xdut.out))*180/pi
meas ac loop_{{ entry.name }}_hz when vdb(xdut.out)=0 fall=1
meas ac phase_{{ entry.name }}_deg find phase when vdb(xdut.out)=0 fall=1
alter @vinn[acmag] = 0
{% endfor %}
.endc
.end
