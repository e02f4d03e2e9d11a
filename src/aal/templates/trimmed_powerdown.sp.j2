{% import "trimmed_bench.j2" as bench with context %}* trimmed_comparator supply current while disabled, every trim bit high, reference off
{{ bench.front(enable="0", reference="0", shunt="1e16") }}
* the shunt is 10 Pohm here, well under a picoampere in all: without one every stepping of the extracted block's
* operating point failed at tt and ss, and ngspice's transient fallback left a supply current of -4.6 uA
.param servo=0 b4=1 b3=1 b2=1 b1=1 b0=1
.control
op
let ipd_na = -i(vdd)*1e9
print ipd_na
.endc
.end
