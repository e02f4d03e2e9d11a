# slope_comparator

`slope_comparator` is the comparator of an 8-bit single-slope ADC: the signed `ota5t` stage, a unity-gain ramp buffer, a ramp generator on `cap_mim_m3_1` whose current is set by `vref` across a `res_xhigh_po` resistor, and an inverter. The converter holds `inn` of the stage at `vref` (0.55 V), resets the ramp capacitor to the sampled input (0.30 to 0.55 V, code k at 0.55 V - k x 0.977 mV), and releases it to ramp up towards `vref`. The trip is the falling edge of `trip`, and a 20 MHz counter of 512 counts reads it. The block is sized by `aal size slope-comparator` from `specs/slope_comparator.toml`, and it has no layout yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `vin` | input | the sampled input, 0.30 to 0.55 V |
| `vref` | input | 0.55 V from outside the block; the stage's inverting input and the ramp reference |
| `ibias` | input | 1 uA drawn out of the pin by the bias generator, as for the stage |
| `en` | input | high enables every branch |
| `rst` | input | high resets the ramp capacitor to `vin` and holds the stage's output low |
| `trip` | output | falls when the ramp passes `vref` |

## Circuit

| Part | Devices | Role |
|---|---|---|
| stage | `ota5t` as sized by `aal size ota5t --spec specs/slope_preamp.toml`, the same subcircuit | `inp` from the buffer, `inn` at `vref` |
| ramp buffer `rampbuf` | pfet pair 10 fingers of 5/1 um a side, nfet mirror 1/2 um, tail two 2/2 um units from `ibias`, two enable switch units | isolates the ramp capacitor from the stage's input capacitance |
| reference regulator `regota` | the same amplifier with a pair of 4 fingers and one tail unit | holds `vref` across the resistor through the pass device |
| reference | nfet pass 4/1 um, `res_xhigh_po_0p35` of 152.07 um (about 1.1 Mohm), nfet switch to `vss` on `en`, eight pfet 2/2 um diode units | 0.49 uA at tt |
| ramp mirror | one pfet 2/2 um unit | 62 nA into the capacitor, 1/8 of the reference |
| ramp capacitor | two `cap_mim_m3_1` of 32 x 32 um, 4.13 pF | |
| pedestal | one `cap_mim_m3_1` of 4.8 x 4.8 um from `rst` to the ramp | moves every code 20 mV below its input when `rst` falls |
| reset | nfet 1/0.15 um from the ramp to `vin` on `rst`; nfet 0.42/0.15 um holding `out` low on `rst` | every code leaves reset from one state |
| inverter | pfet 0.84/0.15 um, nfet 0.42/0.15 um | `out` to `trip` |

While `en` is low, the stage powers down as signed, the buffer's and the regulator's tails open, the regulator's output is pulled to `vss`, the resistor's switch opens and the mirror's gate is pulled to `vdd`.

## Sizing

`aal size slope-comparator` sizes the stage through the same path as `aal size ota5t --spec` and writes its subcircuit unchanged into the block's netlist. It then measures the kit's `res_xhigh_po` per square and one MIM unit at every corner of `signoff/slope_comparator.limits.toml` with one small ngspice run each, chooses the capacitor (two units), the pedestal capacitor for 20 mV, the ramp current for the nominal span of 330 counts, the reference current through the 1:8 mirror (the ramp unit's current is read from the pfet table at its own VSD), and the resistor's length for 0.55 V. It prints the predicted slope, span, full-scale count (ramp alone, without the comparator's delay) and supply current at each corner, and writes the netlist, the benches, the pin list and `sizing.json`. The supply current is the stage's prediction at the same process and temperature, three tail units at 1 uA, the reference and the ramp.

The nominal span of 330 counts is placed between the two ends. The slope goes as 1/(R C), and the kit's low and high resistor and capacitor sections move R C by -24 % and +29 %, so the fastest corner keeps 252 counts against 200 and the slowest trips at 485 counts against 511. The regulator makes the current independent of the transistors, so the process and temperature corners move the span by less than 0.5 %.

## Benches and the counter model

The conversion bench runs one transient per code (1, 3, 128 and 253) in one ngspice process: `en` and the reference rise at 0.1 us, `rst` falls 2.2 us later, and the bench prints the time from the end of reset (`rst` through 0.9 V) to the fall of `trip` through 0.9 V as `t_code1`, `t_code3`, `t_code128` and `t_code253`. Its post script `python -m aal.counter` reads them from the run's log and prints the locked figures from the unrounded times, with one LSB = (t253 - t3)/250:

| Figure | Formula |
|---|---|
| `count_full` | rising edges of the 20 MHz clock in (0, t253], the clock rising at the end of reset |
| `span_counts` | (t253 - t3) x 20 MHz |
| `inl_lsb` | (t128 - t3)/LSB - 125 |
| `dnl_zero_lsb` | (t3 - t1)/(2 LSB) - 1 |
| `gain_error_pct` | (span_counts/250 - 1) x 100 |

A missing trip, a trip at or before the end of reset, times that do not rise with the code, and a garbled line fail the post script, so a run never reports a count of zero. The supply bench is an operating point with `en` high and `rst` high at mid-scale, and the power-down bench one with `en` low and the reference off.

## Results on the schematic

`signoff run signoff/slope_comparator.toml -v` on the tree of commit f440f47 ran the three benches on the schematic at the seven locked corners. Without a layout every row stands open in `signoff/pending` with the schematic figure. The run's bench stopped each transient at 40 us; the committed bench stops at 32 us, after the slowest trip at 26.6 us, and the clean-clone CI run of commit 3333d52 printed the same figures.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_rc_low | ff_cold_rc_high | ff_cold_rc_low | ss_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| mid-scale error (LSB) | within 1 | 0.127 | 0.096 | 0.075 | 0.096 | 0.074 | 0.088 | 0.095 |
| step near zero (LSB) | within 0.5 | 0.0018 | 0.0015 | 0.0016 | 0.0017 | 0.0011 | -0.0001 | 0.0016 |
| edges to the trip at code 253 | <= 511 | 374 | 376 | 373 | 284 | 481 | 281 | 485 |
| span (counts) | >= 200 | 335.3 | 336.0 | 335.1 | 253.0 | 432.0 | 252.1 | 433.1 |
| supply, ramp in reset (uA) | <= 26 | 24.30 | 24.42 | 24.17 | 24.51 | 24.10 | 24.26 | 24.35 |
| mid-scale error within 0.5 LSB, stretch | | met | met | met | met | met | met | met |
| gain error (%), stretch | within 5 | 34.1 | 34.4 | 34.0 | 1.2 | 72.8 | 0.8 | 73.2 |
| power-down at 27 C (nA), stretch | <= 10 | 0.050 | 0.050 | 0.052 | 0.050 | 0.052 | 0.052 | 0.050 |

The gain-error stretch row stays unmet: an untrimmed span that keeps 200 counts at the fastest corner is 34 % long at tt. The predicted spans of `aal size slope-comparator` (330.0, 328.9, 330.6, 247.4, 426.4, 248.7 and 424.0 counts in the order above) lie 1.3 to 2.2 % under the simulated ones, because the prediction leaves out the buffer's input capacitance and the resistor's own capacitance.

## Run time

The conversion bench runs four transients of the whole block in one ngspice process at each of the seven corners. A clean-clone CI run of commit a58f20d pinned to two cores (`taskset -c 6,7`, `CI=true bash .ci/run`, empty HOME) took 24 min in all: pytest 7.4 min (443.8 s), the spec check of the slope comparator's sign-off 569 s, and the spec and fault checks of the stage's sign-off 71 s and 171 s; the rest is the characterisation, the views and the other checks. The same CI on eight cores took 11.4 min (commit 3333d52).

## Designs tried

| Design | Figures | Run |
|---|---|---|
| ramp capacitor of 4 pF straight on the stage's `inp`, no pedestal | code 128 lies 6.8 LSB off the line through the end codes, and the stage's input capacitance (0.11 pF at 0.2 V to 1.49 pF near balance) gives about 10 LSB over 0.30 to 0.55 V; 20 pF still about 2 LSB | the plan's schematic probe |
| a low-power unity buffer between the capacitor and the stage | 0.27 to 0.46 LSB of mid-scale error, but 0.8 to 1.3 LSB of step near zero and a span of 181 counts at ff_cold | the plan's schematic probe |
| buffer (pair of 2 fingers of 2/1 um), pedestal of 20 mV, `out` held low in reset, ramp reference a pfet diode into `res_xhigh_po` | at ff_cold the buffer's tail ran out of headroom (its pair needed about 1.1 V of VSG), its offset reached +61 mV, and codes 1 and 3 tripped 30 ns after the end of reset | a scratch deck of this design, ngspice at ff -40 C |
| the same with a buffer pair of 10 fingers of 5/1 um a side | step near zero under 0.002 LSB and mid-scale error under 0.14 LSB at every corner, but the reference current follows the diode's VSG: spans of 280 (ss_hot) to 380 (ff_cold) counts, and 213 counts at ss_hot_rc_low against 540 edges to the full-scale trip at ff_cold_rc_high | scratch decks of this design at five corners |
| the same with the reference set by `vref` across the resistor through a regulator (the design above) | every binding row met at the seven corners | the sign-off run above |

The pedestal and the output clamp give every code one start: in reset `out` is held at `vss`, and when `rst` falls the ramp steps 20 mV below its input, so even code 1 leaves reset with the stage saturated low and the buffer settled, and every trip ends the same 20 mV of ramp. The pedestal adds the same charge to every code, so it cancels in every formula but the full-scale count. The buffer's input is two pfet gates of 50 um, and its pair rides with the ramp, so the capacitor sees an almost constant load. The plan's probe found that a pedestal does not help a capacitor on the stage's own input, because there the charge it moves is shared with the stage's nonlinear input capacitance; behind the buffer it is shared with linear capacitance only.
