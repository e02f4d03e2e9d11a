* slope_comparator offset at the code-{{ offset.code }} input: vref minus the ramp at the trip, with the buffer's and the stage's shares
xdut vdd 0 vin vref ibias en rst trip slope_comparator
vdd vdd 0 {vdd}
vref vref 0 {{ vref }}
* the dc values set the operating point, and the pulses the transient
iref ibias 0 dc 1u pulse(0 1u 100n 1n 1n 1 2)
ven en 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 1 2)
vrst rst 0 dc {vdd} pulse({vdd} 0 {{ release_us }}u 1n 1n 1 2)
vvin vin 0 {{ offset.vin }}
.option klu
.control
* buffer in reset with the ramp at vref, in the same draw as the transient
alter vvin dc={{ vref }}
op
let buffer_dc_mv = (v(xdut.bout) - v(xdut.ramp))*1e3
print buffer_dc_mv

alter vvin dc={{ offset.vin }}
save v(rst) v(trip) v(xdut.ramp) v(xdut.bout)
stop when v(trip) < 0.9
tran 4n {{ offset.stop_us }}u 0 4n
meas tran ramp_trip find v(xdut.ramp) when v(trip)=0.9 fall=1 from={{ release_us }}u
meas tran bout_trip find v(xdut.bout) when v(trip)=0.9 fall=1 from={{ release_us }}u
let offset_mv = ({{ vref }} - ramp_trip)*1e3
let buffer_mv = (bout_trip - ramp_trip)*1e3
let stage_mv = ({{ vref }} - bout_trip)*1e3
print offset_mv
print buffer_mv
print stage_mv
.endc
.end
