# slope_comparator

`slope_comparator` is the comparator of an 8-bit single-slope ADC: the signed `ota5t` stage, a unity-gain ramp buffer, a ramp generator on `cap_mim_m3_1` whose current is set by `vref` across a `res_xhigh_po` resistor, and an inverter. The converter holds `inn` of the stage at `vref` (0.55 V), resets the ramp capacitor to the sampled input (0.30 to 0.55 V, code k at 0.55 V - k x 0.977 mV), and releases it to ramp up towards `vref`. The trip is the falling edge of `trip`, and a 20 MHz counter of 512 counts reads it on the nominal die at every corner; with mismatch the slowest corner's top codes can pass 511 counts (see Sizing). The block is sized by `aal size slope-comparator` from `specs/slope_comparator.toml`, drawn by `aal layout slope-comparator`, and signed off on its extracted layout at nine corners.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V, with crossings down to 1.71 V and no run above 1.8 V; the block is not specified outside 1.71 to 1.8 V (see Start-up and reset), and ground |
| `vin` | input | the sampled input, 0.30 to 0.55 V |
| `vref` | input | 0.55 V from outside the block; the stage's inverting input and the ramp reference |
| `ibias` | input | 1 uA drawn out of the pin by the bias generator, as for the stage |
| `en` | input | high enables every branch |
| `rst` | input | high resets the ramp capacitor to `vin` and holds the stage's output low; it must stay high for 4 us after `en` rises |
| `trip` | output | falls when the ramp passes `vref` |

## Circuit

| Part | Devices | Role |
|---|---|---|
| stage | `ota5t` as sized by `aal size ota5t --spec specs/slope_preamp.toml`, the same subcircuit | `inp` from the buffer, `inn` at `vref` |
| ramp buffer `rampbuf` | pfet pair 10 fingers of 5/1 um a side, nfet mirror 1/2 um, tail two 2/2 um units from `ibias`, two enable switch units | isolates the ramp capacitor from the stage's input capacitance |
| reference regulator `regota` | the same amplifier with a pair of 4 fingers and one tail unit | holds `vref` across the resistor through the pass device |
| reference | nfet pass 4/1 um, `res_xhigh_po_0p35` of 144.42 um in six bodies (about 1.06 Mohm), nfet switch to `vss` on `en`, eight pfet 2/2 um diode units | 0.52 uA at tt |
| ramp mirror | one pfet 2/2 um unit | 65 nA into the capacitor, 1/8 of the reference |
| ramp capacitor | two `cap_mim_m3_1` of 32 x 32 um, 4.13 pF, with 0.22 pF of wiring and transistors on the ramp | |
| pedestal | one `cap_mim_m3_1` of 4.92 x 4.92 um from `rst` to the ramp | moves every code 20 mV below its input when `rst` falls |
| reset | nfet 1/0.15 um from the ramp to `vin` on `rst`; nfet 0.42/0.15 um holding `out` low on `rst` | every code leaves reset from one state |
| inverter | pfet 0.42/1 um (a weak pull-up), nfet 0.42/0.15 um | `out` to `trip`, off once `out` sits high after the trip |
| regulator compensation | one `cap_mim_m3_1` of 16 x 16 um (0.52 pF) from `rgate` to `vss` | makes the regulator's output pole dominant |

While `en` is low, the stage powers down as signed, the buffer's and the regulator's tails open, the regulator's output is pulled to `vss`, the resistor's switch opens and the mirror's gate is pulled to `vdd`.

## Sizing

`aal size slope-comparator` sizes the stage through the same path as `aal size ota5t --spec` and writes its subcircuit unchanged into the block's netlist. Its corners are the locked ones of `signoff/slope_comparator.limits.toml` followed by those that the sign-off configuration `signoff/slope_comparator.toml` adds (the key `configuration` of the specification), so that the prediction and the bench's bounds cover every corner that sign-off runs. A corner given in both files, or one without a name, process, supply or temperature, is refused. The sizer then measures the kit's `res_xhigh_po` per square and one MIM unit at every corner with one small ngspice run each, chooses the capacitor (two units), the pedestal capacitor for 20 mV, the ramp current for the nominal span of 330 counts, the reference current through the 1:8 mirror (the ramp unit's current is read from the pfet table at its own VSD), and the resistor's length for 0.55 V. It prints the predicted slope, span, full-scale count (ramp alone, without the comparator's delay) and supply current at each corner, and writes the netlist, the benches, the pin list and `sizing.json`. The supply current is the stage's tail and reference at the stage's operating point solved at that corner, three tail units at 1 uA, the reference and the ramp.

The ramp's capacitance is the two MIM units, the wiring of the ramp node on the extracted layout and the transistors on it. The wiring, 212.7 fF, is read from `specs/slope_wiring.toml`, which `make wiring` writes from `signoff extract signoff/slope_comparator.toml` (`tools/slope_wiring.py`). Most of it is Magic's met4-over-met3 capacitance under the units' top plates (see the layout section). The transistors, 5.8 fF at tt, are the buffer's input in unity feedback and the drains of the ramp unit and the reset switch, measured by one ac run of those devices at 100 kHz with the ramp at mid-scale at every corner. A current step of 1 nA into the same deck at tt gave 5.9 fF, 2.1 % more (`tests/test_slope_comparator.py`). The pedestal capacitor is sized for the whole ramp capacitance. Without these two terms the ramp current was 61.9 nA and the extracted spans came out 4.8 to 5.5 % long. With them it is 65.1 nA, the resistor 144.42 um, and the extracted spans lie within 1.7 % of the prediction.

The nominal span of 330 counts is placed between the two ends. The slope goes as 1/(R C), and the kit's low and high resistor and capacitor sections move R C by -24 % and +29 %, so the fastest corner keeps 252 counts against 200 and the slowest trips at 483 counts against 511 after extraction. The overflow row is judged without mismatch. The single ramp unit scatters the slope by about 5.6 % sigma (20 schematic samples at tt in the Design review of the plan, section Fifth round: the slope-ADC tile, finding 35), so at the slowest corner the count at code 253 passes 511 on some dice, and the tile's gain_mismatch row asks for a better-matched ramp mirror. The regulator makes the current independent of the transistors, so the process and temperature corners move the span by less than 0.5 %.

## Start-up and reset

While the stage's tail rises after `en`, its input pair lifts `bout` far above the ramp, and the buffer then pulls it back with its 2 uA tail into the stage's input capacitance. At ss -40 C with the resistor and capacitor sections high, `bout` peaks at 1.58 V about 0.66 us after `en` and comes down at about 0.8 V/us, so a reset of 2.2 us ended with the buffer still 24 mV above the ramp at code 1 (1.8 V) and 194 mV at 1.71 V, against the 20 mV pedestal. Codes 1 and 3 then tripped within 50 ns of the end of reset at ss -40 C with the sections high, and at tt -40 C at 1.71 V. Reset is therefore held for 4.0 us after `en` (`reset_us` in the specification). The sizer refuses a reset shorter than the converter's 2 us.

The figures below come from a scratch deck of the conversion bench with `rst` held high for 6 us, run with `signoff sim --schematic` on the sized netlist at each crossing and read at codes 1, 3, 128 and 253. The settling time is the last time that `bout - ramp` lies more than 0.1 mV from its final offset (0.8 to 3.3 mV, depending on the code and corner), at the slowest of the four codes.

| Crossing | `bout - ramp` 2.2 us after `en`, code 1 (mV) | Settled within 0.1 mV, after `en` (us) |
|---|---|---|
| ss -40 C, sections high, 1.8 V | 24.2 | 3.02 |
| ss -40 C, sections high, 1.71 V | 193.9 | 3.23 |
| tt -40 C, 1.8 V | 10.2 | 2.92 |
| tt -40 C, 1.71 V | 90.3 | 2.97 |
| ff -40 C, 1.8 V | 4.8 | 2.83 |
| ff -40 C, 1.71 V | 31.5 | 2.78 |
| tt 27 C, 1.8 V | 1.1 | 2.51 |
| ss 125 C, 1.8 V | 0.9 | 2.32 |

The slowest crossing settles 0.77 us before the end of the 4.0 us reset, and at 4.0 us every crossing lies within 0.05 mV of its final offset. The longer reset costs no current and no device, only 1.8 us of conversion time. A larger buffer current was measured with the same deck on netlists with more tail units and rejected:

| Buffer tail | Settled within 0.1 mV at ss -40 C, sections high, 1.71 V (us after `en`) | Supply, enabled, ramp in reset, over the corners (uA) |
|---|---|---|
| two units, 2 uA (built) | 3.23 | 24.06 to 24.52 |
| three units, 3 uA | 2.49, still after a 2.2 us reset | 25.03 to 25.51 |
| four units, 4 uA | 2.13 | 26.01 to 26.50, over the 26 uA row |

A switch from `bout` to the ramp on `rst` (nfet 1/0.15 um) brought `bout` within 0.1 mV of its final value, 0.04 to 0.07 mV above the ramp, 1 us after `en` at ss -40 C (sections high) and tt -40 C at 1.71 V. It was not carried further, because it is a device change whose charge injection at the end of reset was not measured.

Below the specified supply the 4.0 us reset is not enough. At 1.62 V, at ss -40 C with the sections high, the first conversion after `en` fails: codes 1 and 3 trip 28 ns after the end of reset, for a mid-scale error of 13.7 LSB and a step near zero of -1.0 LSB. The same corner meets the conversion bench's binding rows at 1.66 V (mid-scale error 0.39 LSB) and 1.71 V (0.23 LSB). The runs were `signoff sim signoff/slope_comparator.toml conversion --corner ss_cold_rc_high --at vdd=1.62,1.66,1.71 -j 3 --out build/slope35_lowvdd` on the extracted layout of the views of commit c9625e4, and they did not trace the cause.

## Benches and the counter model

The conversion bench runs one transient per code (1, 3, 128 and 253) in one ngspice process: `en` and the reference rise at 0.1 us, `rst` falls 4.0 us later, and the bench prints the time from the end of reset (`rst` through 0.9 V) to the fall of `trip` through 0.9 V as `t_code1`, `t_code3`, `t_code128` and `t_code253`. Each transient saves only `rst` and `trip` and stops at the first time point with `trip` below 0.9 V (`stop when`), so no run simulates past its own trip. Each also ends at a bound of its own, the end of reset plus `stop_ratio` (2.0) times the code's trip time predicted at the slowest corner, pedestal included. A code that has not tripped by then fails its measure, prints no time, and fails the post script. The bench solves with KLU (`.option klu`). Its post script `python -m aal.counter` reads the times from the run's log and prints the locked figures from the unrounded times, with one LSB = (t253 - t3)/250:

| Figure | Formula |
|---|---|
| `count_full` | rising edges of the 20 MHz clock in (0, t253], the clock rising at the end of reset |
| `span_counts` | (t253 - t3) x 20 MHz |
| `inl_lsb` | (t128 - t3)/LSB - 125 |
| `dnl_zero_lsb` | (t3 - t1)/(2 LSB) - 1 |
| `gain_error_pct` | (span_counts/250 - 1) x 100 |

A missing trip, a trip at or before the end of reset, times that do not rise with the code, and a garbled line fail the post script, so a run never reports a count of zero. The supply bench is an operating point with `en` high and `rst` high at mid-scale, and the power-down bench one with `en` low and the reference off.

## Layout

![The slope comparator's layout: the stage at the top, the channel under it, the ramp buffer, the device cell, the regulator and the resistor in the lower row, and the MIM ramp and the regulator's compensation at the bottom (drawn from build/gds/slope_comparator.gds by tools/layout_pictures.py)](figures/slope_comparator_layout.png)

`aal layout slope-comparator` draws the block from `build/slope_comparator/sizing.json`. The signed stage is placed as an instance of the cell that `aal layout ota5t` wrote to `build/gds/ota5t.gds`, and the command refuses that file unless its cell equals, shape for shape, the cell that the block's own stage sizing draws. The block's extraction therefore sees the same devices and wiring that the stage's sign-off saw. A channel of met4 tracks, one per net, runs under the stage and joins it to the cells of the lower row through met3 stubs. The stage's `inp`, `inn` and `out` leave it downwards on their own met3 trunks, and its `vdd`, `vss`, `ibias` and `en` come down over it on met4 from places on its rails and buses that carry no met2 or met3 of the stage.

The lower row holds four cells. The three with transistors are built as rows of diffusion islands, each row in a guard ring of its own, with a met2 track per net above the row and a met3 trunk per net at the right edge of the cell.

| Cell | Rows, bottom to top | Contents |
|---|---|---|
| `rampbuf` | substrate, pair well (ring on `t`), supply well | the mirror load; the pair as one row of five A B B A groups, 10 fingers of 5/1 um a side, with a dummy finger on `t` at each end; the two tail units and their enable switches |
| `slope_devices` | substrate, supply well | `min`, `mgd`, `mrs`, `mcr`, `mtn`, the pass device and the reset switch; `mip`, `mrp`, `mtp` and the ramp mirror as one island of the eight diode units and the ramp unit at its end |
| `regota` | as `rampbuf` | the same amplifier with 4 fingers a side, two A B B A groups |
| `slope_resistor` | | six straight `res_xhigh_po_0p35` bodies of 24.07 um at a 1.5 um pitch, joined in series on met1 at alternate heads |

The netlist names the six resistor segments in series, and LVS merges them. The sizer rounds the resistor to a whole number of six bodies on the kit's 5 nm grid, and the netlist writer and the layout refuse any other length.

The ramp node never enters the channel. It leaves the trunks of the buffer's input and of the device cell's ramp net at the bottom edges of their cells and runs on one met4 bar to the top plates of the MIM row below: two 32 x 32 um units, whose bottom plates are joined on met3 and tied to `vss` from the buffer's `vss` trunk, and the pedestal unit (4.92 x 4.92 um), placed under the device cell's `rst` trunk. Only the `vss` and `rst` stubs to the bottom plates cross the bar, on met3. The regulator's compensation MIM (16 x 16 um) stands under the regulator, right of the ramp's bar, with `rgate` brought down on met4 from the regulator's output trunk and `vss` from its `vss` trunk. In the device cell the ramp's trunk stands next to the `vss` trunk and its tracks are the lowest of their rows, so that the rail-to-rail nets reach the ramp only where their risers cross a ramp track.

`python -m aal.ramp_capacitance` on the extraction of commit 52a8c82 at tt (`signoff extract signoff/slope_comparator.toml`) found the two ramp units and the pedestal with their top plates on the ramp and their sizes as sized. The kit's hand calculation gives 4183.5 fF (2 x 2067.2 fF and 49.0 fF), which equals the sizer's capacitor, and the extracted ramp holds 4396.2 fF, 5.1 % more. Of the 212.7 fF of wiring on the ramp, 192.2 fF goes to `vss`, most of it Magic's met4-over-met3 capacitance under each unit's top plate (86.7 fF a unit in the extraction of a scratch cell that held the primitives alone, which is not kept), and the rest to the buffer's own nodes (`t` 5.6 fF, `m` 4.7 fF, `bout` 4.5 fF). The rail-to-rail nets couple 0.099 fF (`trip`), 0.058 fF (`en`) and 0.057 fF (`en_b`), and `rst` 2.63 fF, which falls with `rst` before every conversion and adds to the pedestal. The sign-off of that commit gave an area of 19679 um2, 1298.6 fF of wiring and 516 devices in LVS; with the regulator's compensation (commit fc9bca7) LVS matches 517 devices.

## Sign-off after extraction

`signoff run signoff/slope_comparator.toml -v -j 2 --out build/lead_signoff2`, pinned to two cores, on the views of commit fc9bca7 ended SIGNOFF PASS in 3 min 37 s: DRC clean in the kit's KLayout deck and Magic's full rules, LVS with 517 devices and the eight ports, extraction with parasitics "c", every binding row met at the nine corners on the extracted netlist, and the `slope_guard_ring_deleted` fault caught. Each cell gives the extracted figure and, in parentheses, the schematic figure of the same views (`signoff sim signoff/slope_comparator.toml conversion supply --schematic -j 2 --out build/lead_schematic2`).

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_rc_low | ff_cold_rc_high | ff_cold_rc_low | ss_hot_rc_high | ss_cold_rc_high | tt_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| mid-scale error (LSB) | within 1 | 0.117 (0.118) | 0.094 (0.095) | 0.131 (0.150) | 0.095 (0.096) | 0.130 (0.147) | 0.131 (0.150) | 0.094 (0.095) | 0.139 (0.139) | 0.145 (0.146) |
| step near zero (LSB) | within 0.5 | 0.0019 (0.0019) | 0.0016 (0.0016) | 0.0024 (0.0023) | 0.0017 (0.0015) | 0.0022 (0.0022) | 0.0024 (0.0025) | 0.0016 (0.0016) | 0.0024 (0.0025) | 0.0024 (0.0019) |
| edges to the trip at code 253 | <= 511 | 373 (355) | 375 (357) | 372 (354) | 285 (269) | 478 (456) | 282 (266) | 481 (459) | 479 (457) | 373 (354) |
| span (counts) | >= 200 | 333.8 (318.3) | 334.5 (319.0) | 333.6 (318.1) | 253.4 (240.2) | 428.1 (410.3) | 252.5 (239.3) | 428.9 (411.1) | 428.4 (410.6) | 333.8 (318.3) |
| supply, ramp in reset (uA) | <= 26 | 24.33 (24.33) | 24.45 (24.45) | 24.20 (24.20) | 24.55 (24.55) | 24.12 (24.12) | 24.30 (24.30) | 24.37 (24.37) | 24.08 (24.08) | 24.18 (24.18) |
| gain error (%), stretch | within 5 | 33.5 (27.3) | 33.8 (27.6) | 33.5 (27.3) | 1.4 (-3.9) | 71.2 (64.1) | 1.0 (-4.3) | 71.5 (64.5) | 71.4 (64.2) | 33.5 (27.3) |

The mid-scale error within 0.5 LSB (stretch) was met at every corner, and the power-down current at 27 C was 0.050 to 0.052 nA. The extracted spans lie 4.3 to 5.5 % over the schematic ones, because the ramp carries 5.1 % of wiring, and the sizer designs the ramp current for the extracted ramp, so the schematic alone is 4 to 5 % short. The supply current does not change with extraction, because it is an operating point. The views of commit 7e5513b, sized without the wiring term, also passed (`signoff run signoff/slope_comparator.toml -v -j 4`): spans of 265.7 to 451.2 counts and 506 edges to the trip at ss_hot_rc_high, 5 under the row, which the wiring term moved to 483 (commit a232f50) and the weak pull-up of the inverter to 481.

![Ramp and trip of the extracted block at tt for codes 3, 128 and 253, from the end of reset; each code's ramp starts 20 mV under its input and trip falls about half a microsecond after the ramp passes vref](figures/slope_comparator_ramp.png)

The picture was drawn by `tools/slope_waveforms.py --run build/lead_signoff` from the conversion deck at tt of the sign-off run of commit a232f50, before the inverter's weak pull-up, run again with the ramp, `bout` and `trip` saved.

## Prediction against extraction

`aal size slope-comparator` at commit fc9bca7 against the extracted sign-off run above. The slope is the ramp's average from code 3 to code 253, 250 LSB over the span. The predicted full-scale count is the ramp alone from the end of reset, pedestal included, so it leaves out the comparator's delay and the offsets of the buffer and the stage.

| Corner | Slope (V/ms) | Span (counts) | Count at code 253 |
|---|---|---|---|
| tt | 14.797 / 14.628 (+1.2 %) | 330.0 / 333.8 (-1.1 %) | 361.0 / 373 (-3.2 %) |
| ss_hot | 14.847 / 14.598 (+1.7 %) | 328.9 / 334.5 (-1.7 %) | 359.8 / 375 (-4.1 %) |
| ff_cold | 14.768 / 14.635 (+0.9 %) | 330.6 / 333.6 (-0.9 %) | 361.7 / 372 (-2.8 %) |
| ss_hot_rc_low | 19.606 / 19.270 (+1.7 %) | 249.0 / 253.4 (-1.7 %) | 272.4 / 285 (-4.4 %) |
| ff_cold_rc_high | 11.515 / 11.406 (+1.0 %) | 424.0 / 428.1 (-0.9 %) | 463.9 / 478 (-3.0 %) |
| ff_cold_rc_low | 19.504 / 19.337 (+0.9 %) | 250.4 / 252.5 (-0.9 %) | 273.9 / 282 (-2.9 %) |
| ss_hot_rc_high | 11.577 / 11.385 (+1.7 %) | 421.8 / 428.9 (-1.7 %) | 461.4 / 481 (-4.1 %) |
| ss_cold_rc_high | 11.508 / 11.398 (+1.0 %) | 424.3 / 428.4 (-1.0 %) | 464.2 / 479 (-3.1 %) |
| tt_cold | 14.763 / 14.630 (+0.9 %) | 330.7 / 333.8 (-0.9 %) | 361.8 / 373 (-3.0 %) |

Each cell gives the prediction, the extracted figure and the prediction's error. The slope and span lie within 1.7 %. The rest of the slope's error is the ramp current: an operating point of the schematic at tt with the ramp held at mid-scale gave 64.26 nA in the ramp unit against the predicted 65.13 nA, because the regulator holds `rx` 4.9 mV under `vref` and the resistor's switch drops 1.1 mV, so the reference carries 511.3 nA against 516.8 nA. The resistor's capacitance to the substrate lies on `rx` and the switch, which carry a DC current, so it does not enter the slope. The full-scale count is 2.8 to 4.4 % over the ramp alone, 10 to 20 counts, which is the comparator's delay and offsets at the trip; the sizer does not predict them, and the overflow row is judged on the simulated count.

## Schematic runs of the cold fix

The runs of this section were made on the views of commit 52a8c82, before the ramp was sized for its extracted wiring (ramp current 61.9 nA, resistor 152.07 um).

`signoff run -v` ran the three benches on the schematic of the views of commit 52a8c82 at the nine corners, with a copy of `signoff/slope_comparator.toml` that sets `layout = ""` and points at views written by `aal size slope-comparator` from this specification (a netlist identical to `build/slope_comparator/slope_comparator.spice`). Every binding row was met on the schematic at every corner, and `signoff sim signoff/slope_comparator.toml conversion supply powerdown --schematic` on `build/slope_comparator/` gave the same figures.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_rc_low | ff_cold_rc_high | ff_cold_rc_low | ss_hot_rc_high | ss_cold_rc_high | tt_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| mid-scale error (LSB) | within 1 | 0.116 | 0.095 | 0.149 | 0.095 | 0.142 | 0.227 | 0.095 | 0.137 | 0.144 |
| step near zero (LSB) | within 0.5 | 0.0021 | 0.0017 | 0.0024 | 0.0016 | 0.0022 | 0.0033 | 0.0017 | 0.0024 | 0.0025 |
| edges to the trip at code 253 | <= 511 | 374 | 376 | 372 | 284 | 480 | 280 | 484 | 480 | 372 |
| span (counts) | >= 200 | 335.0 | 335.6 | 334.7 | 252.7 | 431.5 | 251.8 | 432.6 | 431.9 | 334.9 |
| supply, ramp in reset (uA) | <= 26 | 24.30 | 24.42 | 24.17 | 24.52 | 24.10 | 24.26 | 24.35 | 24.06 | 24.15 |
| mid-scale error within 0.5 LSB, stretch | | met | met | met | met | met | met | met | met | met |
| gain error (%), stretch | within 5 | 34.0 | 34.3 | 33.9 | 1.1 | 72.6 | 0.7 | 73.0 | 72.8 | 33.9 |
| power-down at 27 C (nA), stretch | <= 10 | 0.050 | 0.050 | 0.052 | 0.050 | 0.052 | 0.052 | 0.050 | 0.050 | 0.050 |

A sign-off of the views before the cold fix (2.2 us reset, every run to 31 us) at the same nine corners failed at ss_cold_rc_high: codes 1 and 3 tripped 42.6 and 48.6 ns after reset, for a mid-scale error of 13.19 LSB and a step near zero of -0.97 LSB. With the reset at 4.0 us the mid-scale error at the three ff_cold corners rose from 0.07 to 0.09 LSB to 0.14 to 0.23 LSB, and at tt_cold it went from -0.21 to 0.14 LSB, because the earlier figures carried the buffer's unfinished start. The conversion bench at 1.71 V (`signoff sim --at vdd=1.71`) gave a mid-scale error of 0.226, 0.209 and 0.193 LSB and a step near zero of 0.0064, 0.0058 and 0.0047 LSB at ss_cold_rc_high, tt_cold and ff_cold. With the 2.2 us reset, the same runs tripped codes 1 and 3 within 16 ns of reset at ss_cold_rc_high and tt_cold.

The gain-error stretch row stays unmet: an untrimmed span that keeps 200 counts at the fastest corner is 34 % long at tt. The predicted spans of `aal size slope-comparator` (330.0, 328.9, 330.6, 247.4, 426.4, 248.7, 424.0, 426.6 and 330.7 counts in the order above) lie 1.2 to 2.1 % under the simulated ones, because the prediction leaves out the buffer's input capacitance and the resistor's own capacitance. The predicted supply lies 0.02 to 0.30 uA under the simulated one.

## Crossings

The conversion and supply benches were run once, outside CI, on the extracted netlist of the signed block at the crossings of process, temperature, supply and the kit's resistor and capacitor sections that the specification's ranges allow. The views are those of commit fc9bca7. Their resistor is 144.42 um long, and the ramp of 4.134 pF is charged by 65.1 nA at tt. The views were copied to `build/slope_crossings/block/` (layout SHA-256 beginning ae1241781320, stage layout e380ff0ff0f3, netlist 45deca945138) before the runs, so that a rebuild of `build/` cannot change them. The study's configuration `build/slope_crossings/slope_comparator_crossings.toml` includes the locked limits, adds the crossings as corners of their own, and points the cell and the benches at the copy. Every binding row of the locked limits is judged at every crossing, and the stretch rows are left out. Every figure below comes from `taskset -c 6,7 .venv/bin/python tools/crossings.py --block slope_comparator --copy-block --views build` through the two calls listed at the end of this section, each with `-j 2`.

All 20 crossings meet every binding row. The least margin is that of overflow at fs_hot_rc_high, 496 counts against <= 511 counts, 15 counts or 2.9 % inside the limit. The figure with the least margin of each row is set in bold.

| Row | Limit | Crossing with the least margin | Figure | Margin |
|---|---|---|---|---|
| inl | within -1 to 1 LSB | ss_cold_1v71 | 0.240 LSB | 0.760 LSB (76.0 %) |
| dnl_zero | within -0.5 to 0.5 LSB | ss_cold_1v71 | 0.0071 LSB | 0.4929 LSB (98.6 %) |
| overflow | <= 511 counts | fs_hot_rc_high | 496 counts | 15 counts (2.9 %) |
| span | >= 200 counts | fs_cold_rc_low | 252.6 counts | 52.6 counts (26.3 %) |
| supply | <= 26 uA | ff_hot_rc_low_1v71 | 24.54 uA | 1.46 uA (5.6 %) |

| Crossing | Process | Temperature (C) | Supply (V) | Sections (res, cap) | Mid-scale error (LSB), within -1 to 1 | Step near zero (LSB), within -0.5 to 0.5 | Edges to the trip at code 253, <= 511 | Span (counts), >= 200 | Supply current (uA), <= 26 |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rc_low | ss | -40 | 1.8 | low | 0.143 | 0.0026 | 283 | 252.7 | 24.26 |
| ss_cold | ss | -40 | 1.8 | typical | 0.141 | 0.0025 | 373 | 333.9 | 24.16 |
| ss_cold_rc_high | ss | -40 | 1.8 | high | 0.139 | 0.0024 | 479 | 428.4 | 24.08 |
| ff_hot_rc_low_1v71 | ff | 125 | 1.71 | low | 0.104 | 0.0019 | 285 | 255.7 | **24.54** |
| ff_hot_rc_high_1v71 | ff | 125 | 1.71 | high | 0.102 | 0.0018 | 484 | 434.2 | 24.37 |
| sf_cold_rc_low | sf | -40 | 1.8 | low | 0.165 | 0.0035 | 282 | 252.7 | 24.19 |
| sf_cold_rc_high | sf | -40 | 1.8 | high | 0.157 | 0.0032 | 478 | 428.4 | 24.01 |
| sf_room_rc_low | sf | 27 | 1.8 | low | 0.112 | 0.0020 | 283 | 252.7 | 24.38 |
| sf_room_rc_high | sf | 27 | 1.8 | high | 0.111 | 0.0019 | 478 | 428.3 | 24.21 |
| sf_hot_rc_low | sf | 125 | 1.8 | low | 0.087 | 0.0016 | 283 | 252.7 | 24.53 |
| sf_hot_rc_high | sf | 125 | 1.8 | high | 0.088 | 0.0015 | 479 | 428.0 | 24.36 |
| fs_cold_rc_low | fs | -40 | 1.8 | low | 0.130 | 0.0021 | 283 | **252.6** | 24.34 |
| fs_cold_rc_high | fs | -40 | 1.8 | high | 0.128 | 0.0021 | 478 | 428.1 | 24.16 |
| fs_room_rc_low | fs | 27 | 1.8 | low | 0.117 | 0.0019 | 284 | 252.9 | 24.46 |
| fs_room_rc_high | fs | 27 | 1.8 | high | 0.115 | 0.0018 | 479 | 428.5 | 24.29 |
| fs_hot_rc_low | fs | 125 | 1.8 | low | 0.096 | 0.0017 | 294 | 261.7 | 24.44 |
| fs_hot_rc_high | fs | 125 | 1.8 | high | 0.096 | 0.0016 | **496** | 442.9 | 24.27 |
| tt_cold | tt | -40 | 1.8 | typical | 0.145 | 0.0024 | 373 | 333.8 | 24.18 |
| tt_hot | tt | 125 | 1.8 | typical | 0.094 | 0.0016 | 375 | 335.0 | 24.46 |
| ss_cold_1v71 | ss | -40 | 1.71 | typical | **0.240** | **0.0071** | 373 | 334.9 | 23.83 |

The same copy gave these figures at the locked corners of the specification.

| Corner | Process | Temperature (C) | Supply (V) | Sections (res, cap) | Mid-scale error (LSB), within -1 to 1 | Step near zero (LSB), within -0.5 to 0.5 | Edges to the trip at code 253, <= 511 | Span (counts), >= 200 | Supply current (uA), <= 26 |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.8 | typical | 0.117 | 0.0019 | 373 | 333.8 | 24.33 |
| ss_hot | ss | 125 | 1.8 | typical | 0.094 | 0.0016 | 375 | 334.5 | 24.45 |
| ff_cold | ff | -40 | 1.8 | typical | 0.131 | 0.0024 | 372 | 333.6 | 24.20 |
| ss_hot_rc_low | ss | 125 | 1.8 | low | 0.095 | 0.0017 | 285 | 253.4 | 24.55 |
| ff_cold_rc_high | ff | -40 | 1.8 | high | 0.130 | 0.0022 | 478 | 428.1 | 24.12 |
| ff_cold_rc_low | ff | -40 | 1.8 | low | 0.131 | 0.0024 | 282 | 252.5 | 24.30 |
| ss_hot_rc_high | ss | 125 | 1.8 | high | 0.094 | 0.0016 | 481 | 428.9 | 24.37 |

| Corners | Command |
|---|---|
| locked | `signoff sim build/slope_crossings/slope_comparator_crossings.toml conversion supply --corner tt,ss_hot,ff_cold,ss_hot_rc_low,ff_cold_rc_high,ff_cold_rc_low,ss_hot_rc_high -j 2 --out build/slope_crossings/runs/signed` |
| crossings | `signoff sim build/slope_crossings/slope_comparator_crossings.toml conversion supply --corner ss_cold_rc_low,ss_cold,ss_cold_rc_high,ff_hot_rc_low_1v71,ff_hot_rc_high_1v71,sf_cold_rc_low,sf_cold_rc_high,sf_room_rc_low,sf_room_rc_high,sf_hot_rc_low,sf_hot_rc_high,fs_cold_rc_low,fs_cold_rc_high,fs_room_rc_low,fs_room_rc_high,fs_hot_rc_low,fs_hot_rc_high,tt_cold,tt_hot,ss_cold_1v71 -j 2 --out build/slope_crossings/runs/crossings` |

## Run time

Each whole sign-off below ran on the schematic at the nine corners, pinned to two cores (`taskset -c 6,7`, `-j 2`).

| Conversion bench | Wall time | Spec check | CPU (user) | Peak memory |
|---|---|---|---|---|
| 2.2 us reset, every run to 31 us, every node saved | 10 min 46 s | 646 s | 1215 s | 825 MB |
| 4.0 us reset, every run to 33 us, every node saved | 11 min 56 s | 715 s | 1340 s | 853 MB |
| 4.0 us reset, stop at the trip, `rst` and `trip` saved, KLU (the bench) | 3 min 15 s | 195 s | 380 s | 444 MB |

The trip times of the last two runs differ by at most 5.6e-5 relative (0.36 ns at most, against the 4 ns time step) at every corner and code, which moves the mid-scale error by at most 0.0035 LSB and the step near zero by at most 0.0008 LSB. KLU alone was compared on the stopping bench at tt and ss_hot_rc_high: it cut the CPU time from 106 to 80 s and gave trip times identical at ss_hot_rc_high and within 2.1e-6 relative at tt.

Before this bench, a clean-clone CI run of commit a58f20d pinned to two cores (`taskset -c 6,7`, `CI=true bash .ci/run`, empty HOME) took 24 min in all, of which the spec check of the slope comparator's sign-off took 569 s at seven corners.

A clean-clone CI run of commit 7e5513b, the first with the block signed on its extracted layout, pinned to two cores (`taskset -c 6,7`, `CI=true bash .ci/run`, HOME empty, a copy of `shared/` beside the clone) took 15 min 28 s in all and exited 0.

| Part | Time on two cores | Budget |
|---|---|---|
| pytest (660 tests) | 6 min 0 s | 8 min |
| virtual environment, characterisation, views and own rules | about 2 min | 4 min |
| ota5t sign-off: spec 64 s, faults 154 s, the other checks 6 s | about 3 min 45 s | 5 min |
| slope comparator sign-off on the extracted layout: spec 170 s, fault 31 s, the other checks 8 s | about 3 min 30 s | 12 min |

The sign-off of commit fc9bca7 took 3 min 37 s on two cores in the run of the section above, and that of the re-centred views of commit a232f50 3 min 40 s. The same clean-clone CI on commit a0eb078, with the regulator's compensation, the tile's benches and the Ctrl-C tests, took 17 min 41 s and exited 0: pytest (748 tests and one strict xfail) 7 min 41 s, the stage's sign-off spec 63 s and faults 144 s, and this block's sign-off spec 162 s and fault 56 s. Other runs shared the machine's other cores during it. The clean-clone CI of commit bfbb795, which also runs the trimmed comparator's sign-off, took 28 min 18 s on two cores and exited 0, with pytest at 9 min 57 s (over the plan's 8 minutes) and this block's sign-off spec at 182 s and fault at 57 s.

## Designs tried

| Design | Figures | Run |
|---|---|---|
| ramp capacitor of 4 pF straight on the stage's `inp`, no pedestal | code 128 lies 6.8 LSB off the line through the end codes, and the stage's input capacitance (0.11 pF at 0.2 V to 1.49 pF near balance) gives about 10 LSB over 0.30 to 0.55 V; 20 pF still about 2 LSB | the plan's schematic probe |
| a low-power unity buffer between the capacitor and the stage | 0.27 to 0.46 LSB of mid-scale error, but 0.8 to 1.3 LSB of step near zero and a span of 181 counts at ff_cold | the plan's schematic probe |
| buffer (pair of 2 fingers of 2/1 um), pedestal of 20 mV, `out` held low in reset, ramp reference a pfet diode into `res_xhigh_po` | at ff_cold the buffer's tail ran out of headroom (its pair needed about 1.1 V of VSG), its offset reached +61 mV, and codes 1 and 3 tripped 30 ns after the end of reset | a scratch deck of this design, ngspice at ff -40 C |
| the same with a buffer pair of 10 fingers of 5/1 um a side | step near zero under 0.002 LSB and mid-scale error under 0.14 LSB at every corner, but the reference current follows the diode's VSG: spans of 280 (ss_hot) to 380 (ff_cold) counts, and 213 counts at ss_hot_rc_low against 540 edges to the full-scale trip at ff_cold_rc_high | scratch decks of this design at five corners |
| the same with the reference set by `vref` across the resistor through a regulator, reset 2.2 us after `en` | every binding row met at the seven locked corners, but codes 1 and 3 tripped within 50 ns of reset at ss -40 C (sections high) and at tt -40 C at 1.71 V | the sign-off run of commit f440f47, and the runs in "Results on the schematic" |
| the same with reset 4.0 us after `en` (the design above) | every binding row met at the nine corners | the sign-off run above |

The pedestal and the output clamp give every code one start: in reset `out` is held at `vss`, and when `rst` falls the ramp steps 20 mV below its input, so even code 1 leaves reset with the stage saturated low and, after the 4.0 us reset, the buffer settled, and every trip ends the same 20 mV of ramp. The pedestal adds the same charge to every code, so it cancels in every formula but the full-scale count. The buffer's input is two pfet gates of 50 um, and its pair rides with the ramp, so the capacitor sees an almost constant load. The plan's probe found that a pedestal does not help a capacitor on the stage's own input, because there the charge it moves is shared with the stage's nonlinear input capacitance; behind the buffer it is shared with linear capacitance only.

## Figures for the tile

Two figures that the slope-ADC tile takes over from this block are printed by benches of their own, `tripped` and `offset`. `aal size slope-comparator` writes them beside the other benches, and `signoff/slope_comparator.toml` lists them without a row, so `signoff run` leaves them out and `signoff sim` runs them on the extracted netlist. The figures below were run on the views of commit 5719323 (the ramp of commit a232f50 with the inverter below), and signed with `signoff run signoff/slope_comparator.toml -v -j 2 --out build/tile_figures/signoff` (SIGNOFF PASS).

### Supply after a trip

After the trip `out` stays high until `rst` rises, and the ramp goes on rising. The stage's tail then follows the higher of its two inputs, so `out` sits just under the tail voltage and climbs with the ramp, and an inverter that conducts does so most just after the trip. The `tripped` bench converts the code-1 input as the conversion bench does and prints the supply current averaged from 0.25 to 1.25 us after `trip` falls through 0.9 V (`idd_tripped_ua`), and the lowest `out` in the same window (`out_tripped_v`). The window opens after the inverter's edge at every corner, and the state after the trip does not depend on the code. The average over 1 us was needed because in schematic transients of commit 5719323 at tt and at ff -40 C the supply carried a ripple of about 1 uA peak to peak with a period of about 24 ns. A schematic transient at tt traced it to the reference regulator, whose output `rgate` rang by 0.2 V peak to peak (0.22 V on `rgate` and 0.12 V on `rx` between 3 and 4 us in a transient of the whole block) while the ramp itself moved by 0.05 mV peak to peak. The regulator's output drives the pass device's gate, whose source follows into the 1.06 Mohm resistor, so the loop has two poles within a decade near 30 MHz. Commit fc9bca7 put a 16 x 16 um MIM (0.52 pF) on `rgate`, which makes that pole dominant: the same transient shows no ripple on `rgate` or `rx` to the printed 1 uV, and `rx` reaches 0.54 V 1.34 us after `en`, well inside the 4 us reset. `tests/test_slope_comparator.py` runs the reference alone at tt with and without the MIM (under 1 mV against over 20 mV of ripple on `rgate`). `signoff sim signoff/slope_comparator.toml tripped -j 2 --out build/lead_tripped` on the views of commit fc9bca7 gave 23.77 to 24.49 uA after the trip, within 0.003 uA of the second supply column below.

With the inverter's pull-up of 0.84/0.15 um, `out` stopped at 1.18 to 1.20 V at the three ss 125 C corners, and the pull-up carried 3.6 to 4.2 uA, so the block drew 28.1 to 28.5 uA after every trip against 24.4 to 24.5 uA in reset. The pull-up is now a weak long pfet of 0.42/1 um (`INVERTER_PULLUP` in `src/aal/slope_comparator.py`), which moves the inverter's switching point below the stage's high output at the slowest corner.

| Corner | Supply after the trip, 0.84/0.15 um pull-up (uA) | Supply after the trip, 0.42/1 um (uA) | Pull-up's share, 0.84/0.15 um (nA) | Pull-up's share, 0.42/1 um (nA) | Lowest `out`, 0.42/1 um (V) |
|---|---|---|---|---|---|
| tt | 24.34 | 24.22 | 115 | 0.009 | 1.235 |
| ss_hot | 28.31 | 24.40 | 3934 | 8.1 | 1.150 |
| ff_cold | 23.97 | 23.97 | 3.5 | under 0.001 | 1.273 |
| ss_hot_rc_low | 28.09 | 24.49 | 3610 | 6.8 | 1.179 |
| ff_cold_rc_high | 23.91 | 23.90 | 5.4 | under 0.001 | 1.172 |
| ff_cold_rc_low | 24.05 | 24.05 | 2.8 | under 0.001 | 1.404 |
| ss_hot_rc_high | 28.51 | 24.33 | 4226 | 9.8 | 1.104 |
| ss_cold_rc_high | 23.77 | 23.77 | 0.06 | under 0.001 | 1.286 |
| tt_cold | 23.91 | 23.91 | 0.31 | under 0.001 | 1.324 |

The supply columns come from `signoff sim signoff/slope_comparator.toml tripped -j 2` on the extracted netlist, once on the views of commit a232f50 with the old pull-up (`--out build/tile_figures/tripped_before`) and once on the views of commit 5719323 (`--out build/tile_figures/tripped_after`). The shares come from a scratch copy of the bench, run with `signoff sim --schematic` on the same two netlists, that also averages the drain current of every transistor whose source is on `vdd`. The sum of those branches equals the bench's supply within 0.004 uA at every corner in both runs, and of the 24.2 uA at tt, 20.7 uA goes to the stage, 1.97 uA to the buffer, 0.98 uA to the regulator, 0.51 uA to the reference and 0.06 uA to the ramp.

The weak pull-up moves the inverter's switching point (`out` where `trip` crosses 0.9 V) from 0.84 to 0.95 V down to 0.68 to 0.79 V on the extracted layout. `trip` now falls from 90 % to 10 % in 41 to 79 ns, against 68 to 122 ns before, and stays within 0.3 mV of `vss` in the window, where the old inverter left it at 28 to 34 mV at the ss 125 C corners. Every trip comes 0.04 to 0.14 us earlier, which the linearity rows cancel and the full-scale count does not. The conversion bench on the extracted views of commit a232f50 with the old pull-up (`signoff sim` of a scratch copy of the configuration, `--out build/tile_figures/conversion_before`) gave the first of each pair below, and the sign-off of commit 5719323 the second.

| Row | tt | ss_hot | ff_cold | ss_hot_rc_low | ff_cold_rc_high | ff_cold_rc_low | ss_hot_rc_high | ss_cold_rc_high | tt_cold |
|---|---|---|---|---|---|---|---|---|---|
| edges to the trip at code 253 | 375, 373 | 377, 375 | 374, 372 | 287, 285 | 479, 478 | 283, 282 | 483, 481 | 480, 479 | 374, 373 |
| mid-scale error (LSB) | 0.117, 0.117 | 0.095, 0.095 | 0.132, 0.135 | 0.095, 0.095 | 0.131, 0.134 | 0.133, 0.137 | 0.094, 0.094 | 0.139, 0.138 | 0.144, 0.144 |

The step near zero moved by at most 0.00005 LSB and the span by at most 0.05 counts. The sign-off of commit 5719323 met every binding row at the nine corners after extraction, with a mid-scale error of 0.094 to 0.144 LSB, a step near zero of 0.0016 to 0.0024 LSB, 282 to 481 edges to the trip at code 253, spans of 252.5 to 428.9 counts and a supply in reset of 24.08 to 24.55 uA.

### Offset

The converter's offset is the input at which the comparator trips against its ideal, `vref`. The `offset` bench converts the code-128 input (0.425 V) and reads the ramp and `bout` at the moment that `trip` falls through 0.9 V. It prints

| Figure | Definition |
|---|---|
| `offset_mv` | `vref` minus the ramp at the trip |
| `buffer_mv` | `bout` minus the ramp at the trip, the buffer's share |
| `stage_mv` | `vref` minus `bout` at the trip, the stage's share |
| `buffer_dc_mv` | `bout` minus the ramp in an operating point with `rst` high and `vin` at `vref`, run before the transient in the same process and so with the same mismatch draw |

In every sample `offset_mv` is exactly `buffer_mv` plus `stage_mv`. A positive offset trips the comparator before the ramp reaches `vref`, so the count is short and the converter reads an input that much higher than it is. The offset contains the static offsets of the buffer and the stage and the ramp's rise during the comparator's response, which is the same for every code at one corner. It does not contain the pedestal, because the ramp is read after `rst` has fallen. The pedestal adds its own 20 mV (about 20.5 LSB of ramp) to every code's count. A tile that trims the comparator so that the ramp trips at `vref` removes this offset, and one that calibrates on counts removes the pedestal with it.

`signoff sim signoff/slope_comparator.toml offset --corner tt --samples 20 -j 2 --out build/tile_figures/offset` ran one ngspice process for each sample (seeds 1 to 20) on the extracted netlist, and `python -m aal.slope_offset build/tile_figures/offset/spec/offset` printed each sample and the statistics below. Sigma is the sample standard deviation.

| Figure | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|
| offset | -4.52 | 3.41 | -11.24 | 2.09 |
| buffer's share | -0.57 | 3.43 | -6.32 | 5.96 |
| stage's share | -3.95 | 0.71 | -5.52 | -2.74 |
| buffer at dc | 0.83 | 3.39 | -4.84 | 7.34 |

The buffer sets the spread of the offset, as the review found (0.91 mV mean and 4.04 mV sigma in 40 schematic samples of the buffer at dc), and the stage sets most of its mean. In every sample the buffer's share at the trip lies 1.40 mV (sigma 0.085 mV) under its dc offset, because `bout` lags the rising ramp, so the transient reading agrees with the operating point of the same draw. The offset of sample 4, -11.24 mV (11.5 LSB), is the farthest from zero. Without mismatch the same bench (`signoff sim signoff/slope_comparator.toml offset -j 2`) gave an offset of -4.17 mV at tt and from -6.12 mV (ss_hot_rc_low) to -2.64 mV (ff_cold_rc_high) over the nine corners, with a stage's share of -5.24 to -2.58 mV.

Two checks of the bench run in `tests/test_slope_comparator.py` on the schematic at tt. A 5 mV source put in series with the buffer's inverting input moved the buffer's dc offset, its share at the trip and the offset each by -5.0 mV and the stage's share by 0.002 mV. The supply of the `tripped` bench equals the sum of the branch currents from `vdd` within 0.2 %, with the pull-up's share under 20 nA.
