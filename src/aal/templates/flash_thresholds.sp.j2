{% import "flash_bench.j2" as bench with context %}* flash_adc thresholds: vin ramped slowly across the range, every output written for the post script
{{ bench.front() }}
* a DC sweep under the kit's hsa compatibility needs gmin stepping at nearly every point and takes about
* 0.35 s a point on this netlist, so the input is ramped at 10 uV per us instead; with a point each 0.1 mV the
* ramp put thresholds 1 and 8 within 4 uV of a 0.05 mV DC sweep, and a point each 0.2 mV moved no threshold of
* the extracted block at tt by more than 12 uV against 0.1 mV, in half the time
vin vin 0 pwl(0 {{ ramp.start }} {{ ramp.ms }}m {{ ramp.stop }})
.control
save v(vin) v(vdd) v(vrefp) v(vrefn) {% for name in outputs %}v({{ name }}) {% endfor %}

tran {{ ramp.step_us }}u {{ ramp.ms }}m 0 {{ ramp.step_us }}u
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt v(vin) v(vdd) v(vrefp) v(vrefn) {% for name in outputs %}v({{ name }}) {% endfor %}

.endc
.end
