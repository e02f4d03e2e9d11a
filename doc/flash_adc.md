# Flash converter

`flash_adc` is a 4-bit flash converter over the slope converter's input range, 0.30 to 0.55 V. A ladder of sixteen equal `res_high_po` segments between the reference pins `vrefp` and `vrefn` sets fifteen thresholds, and fifteen comparators, each a five-transistor PMOS-input stage followed by an inverter, turn the input into a thermometer code on `d1` to `d15`. It is written by `aal size flash-adc` from `specs/flash_adc.toml` into `build/flash_adc/` and drawn by `aal layout flash-adc` into `build/gds/flash_adc.gds`.

## Circuit

Tap k drives the `inp` gates of comparator k, the diode side of its mirror, and `vin` drives every `inn`, so the Miller charge of an output swing goes into the input source rather than into the ladder. Output k is high while `vin` lies above tap k. Two reference pins make every threshold a ratio of resistors, so the thresholds do not follow the sheet resistance or its temperature coefficient.

| Part | Devices |
|---|---|
| input pair, each comparator | 20 fingers of 20/1 um a side, each finger its own instance |
| mirror load, each comparator | 2 fingers of 1.07/4 um a side |
| tail, each comparator | one 10/2 um unit with its own 4/0.15 um enable switch, 5 uA |
| reference, shared | one 10/2 um diode on `ibias` with its 4/0.15 um switch, one pull-up on `ibias` and one enable inverter for all fifteen tails |
| clamp, each comparator | 0.42/0.15 um nfet that holds `out` low while disabled |
| inverter, each comparator | pull-up 0.42/0.5 um, pull-down 0.84/0.15 um |
| ladder | 16 `res_high_po_0p35` segments of l = 5.32 um (6.26 kohm at tt) and a 4/0.15 um nfet in series at `vrefn`, open while `en` is low |

The netlist holds 757 kit instances, 49 a comparator, against about 1500 in the plan's flash probe. The pair's 20 um fingers halve its instance count against 5 um fingers, and one shared reference replaces fifteen, because the sign-off's time is nearly all spent building the kit's transistors, and that time grows faster than their count.

The comparator's common mode equals its threshold, down to 0.3156 V at the lowest tap. There the stage's output cannot rise far above its tail, so the inverter's trip point must lie inside the stage's output range at the slowest corner, or the lowest comparator trips early with no gain and its inverter conducts. The sizer measures four pull-up lengths and keeps the one whose trip point lies inside the range at every corner with the least threshold error at the end taps.

| Pull-up length (um) | Trip point tt / ss_hot / ff_cold (V) | Largest threshold error at the end taps (mV) |
|---|---|---|
| 0.15 | 0.783 / 0.796 / 0.771 | 0.73 |
| 0.5, chosen | 0.685 / 0.699 / 0.668 | 0.33 |
| 1 | 0.651 / 0.651 / 0.638 | 0.48 |
| 2 | 0.624 / 0.611 / 0.619 | 0.74 |

The stage's output range at the lowest tap, with `vin` half an LSB either side, is 0.198 to 0.920 V at ss_hot. The table and every predicted figure below are the report of `aal size flash-adc` on commit 60b80a6.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V, with crossings down to 1.71 V and no run above 1.8 V; the block is not specified outside 1.71 to 1.8 V, and ground |
| vin | input | converter input, 0.30 to 0.55 V |
| vrefp, vrefn | input | ladder ends, 0.55 V and 0.30 V |
| ibias | input | 5 uA reference drawn out of the pin, shared by the fifteen tails |
| en | input | enable, high on; low opens the ladder and turns every tail off |
| d1 to d15 | output | thermometer code, dk high while `vin` lies above tap k |

## Sizing

`aal size flash-adc` reads the flash's rows from `signoff/flash_adc.limits.toml` and derives the stage's own targets, which it writes to `build/flash_adc/flash_preamp.limits.toml`. The stage is then sized from `specs/flash_preamp.toml` through the same search as `aal size ota5t --spec`, with the targets judged at the lowest and the highest tap at every corner.

The threshold sigma comes from the DNL and INL rows. Twenty samples give 280 DNL values and 300 INL values, and a chance of at most 1 % that any of them lies past its row asks for 4.13 and 4.15 sigma. Of the rows' 0.5 LSB, 0.05 LSB (DNL) and 0.1 LSB (INL) are kept for the nominal errors. A ladder segment's mismatch sigma is 1.70 %, from 200 segments drawn on the kit's `tt_mm` section at each of two lengths, and it takes 0.0164 LSB of the DNL's share and 0.0339 LSB of the INL's at the middle tap. The rest leaves the comparator a threshold sigma of 1.189 mV from the DNL row, which binds, and 1.410 mV from the INL row.

| Target | Value | Reason |
|---|---|---|
| threshold sigma | at most 1.189 mV | the DNL row for every value of 20 samples |
| gain at the trip point | at least 33.2 dB | 71 mV between the trip point and the balanced output make at most 0.1 LSB of threshold error |
| supply of one stage and the reference | at most 11.79 uA | fifteen tails, the reference and one inverter at its trip point within 110 uA |

The tables hold 5 um fingers. The kit bins its models by width, so a 20 um finger carries 0.770 (tt), 0.791 (ss 125 C) or 0.776 (ff -40 C) of the tables' current per um at the pair's bias. The sizer measures that ratio in ngspice for each process, temperature and pair length and scales the tables' current per width by it; gm/ID, gm/gds and the capacitance per width are read unchanged. The drain wiring per finger is that of the signed stage's 5 um fingers, and the 20 fF of wiring on `out` is carried in the stage's 25 fF load.

The ladder is the shortest segment that keeps its current at half the 5 uA reference row at every corner.

| Predicted | tt | ss_hot | ff_cold |
|---|---|---|---|
| threshold sigma (mV) | 1.066 | 0.957 | 1.110 |
| DNL at 3 sigma (LSB) | 0.296 | 0.268 | 0.307 |
| INL at 3 sigma (LSB) | 0.280 | 0.270 | 0.281 |
| decision time (ns) | 240.1 | 277.4 | 199.9 |
| supply (uA) | 80.91 | 82.60 | 79.80 |
| reference current (uA) | 2.491 | 2.437 | 2.475 |
| inverter trip point (V) | 0.685 | 0.699 | 0.668 |

## Benches

| Bench | What it does | Figures |
|---|---|---|
| thresholds | `vin` ramped from 0.29 to 0.56 V at 10 uV per us, every output written with `wrdata`; post script `python -m aal.flash_figures thresholds` | `dnl_lsb`, `inl_lsb` (each the value of largest magnitude, sign kept), `bubbles` |
| decision | the thresholds found by the same ramp, then input steps from each end of the range to half an LSB past thresholds 1, 8 and 15 | `decision_ns`, the longest of the six |
| supply | operating points at `vin` 0.30, 0.425 and 0.55 V | `idd_ua` each, `iref_ua` from `vrefp` |
| powerdown | `en` low, the reference off, at 27 C | `ipd_na` from `vdd` and `vrefp` together |

T(k) is the `vin` at which `dk` rises through vdd/2, and LSB is (vrefp - vrefn)/16 = 15.625 mV. A DC sweep of this netlist needs gmin stepping at nearly every point and takes about 0.35 s a point, so a 0.5 mV sweep would take about three minutes a run. The ramp is slow enough to stand for the sweep. With a point each 0.1 mV it put thresholds 1 and 8 within 4 uV of a 0.05 mV DC sweep at tt. The bench takes a point each 0.2 mV, which moved no threshold of the extracted block at tt by more than 12 uV against 0.1 mV and halves the bench's time; the bubble count is taken at those points.

## Layout

`aal layout flash-adc` draws the comparator once, from the `flash_cmp` lines of the netlist that the sizer writes, so a change in the sizer's output reaches the layout. The comparator cell (71.2 by 53.1 um) has three rows, each in its own guard ring: the load (M3 and M4 in ABBA order with a dummy at each end, then the clamp and the inverter's nfet), the pair in its own n-well on the tail (M1 and M2 in ABBA groups, 20 fingers a side, a dummy at each end), and the supply row (the tail unit, its enable switch and the inverter's pull-up). The fifteen comparators are instances of that one cell in a row, 3 um apart, with the shared reference devices and the ladder switch in a small cell at its left end. A met4 channel above the row carries `en_b`, `ibias`, `vin`, `en`, `vss` and `vdd`, and one below it carries `bot` and the fifteen taps.

![Layout of the flash converter: fifteen comparators in a row, the ladder under comparator 8](figures/flash_adc_layout.png)

The ladder is sixteen `res_high_po_0p35` bodies of l = 5.32 um at a 2 um pitch with a dummy stripe at each end, centred under comparator 8, and it is drawn by a `res_high_po` primitive beside the `res_xhigh_po` one of the slope comparator. The whole block is 1134 by 92.5 um. The ladder is kept compact for matching, so the taps to the outer comparators run up to about 0.5 mm on met4; their capacitance in the extraction of the sign-off run `build/lead_flash_x2` (commit e929e48) is 45 to 121 fF, and the whole block's wiring 6209 fF. LVS compares 757 devices and 22 ports, and every MOS gate lies in a guard ring of its own type (`make rules`, 801 gates).

## Sign-off

`signoff/flash_adc.toml` runs DRC, LVS with device sizes, extraction and every row on the extracted layout at tt, ss_hot and ff_cold, and the planted fault `ladder_tap_swap`. The locked dnl and inl rows draw their 20 samples at tt. The configuration adds `dnl_extremes` and `inl_extremes`, the same figures and limits with 20 samples at each of ss_hot and ff_cold, because the stage's gain at the lowest tap and the ladder switch's resistance change there. The run was `taskset -c 2,3 signoff run signoff/flash_adc.toml -v -j 2 --out build/lead_flash_x2` on the views of commit e929e48, which brings the layout, and it ended in SIGNOFF PASS after 7 min 8 s of wall time on two cores (the spec check 313 s, the fault 114 s), inside the plan's 12 minutes. The schematic column is the run `signoff run signoff/flash_adc.toml -v -j 2 --out build/lead_flash1` of commit 60b80a6 (6 min 52 s on two cores, its thresholds bench with a point each 0.1 mV). Extraction renumbers the devices, so a sample's mismatch draw differs between the two netlists.

| Row | Limit | tt | ss_hot | ff_cold | Worst on the schematic |
|---|---|---|---|---|---|
| dnl, 20 samples (LSB) | within 0.5 | -0.317 to +0.297 | -0.289 to +0.270 | -0.323 to +0.307 | +0.272 (ff_cold) |
| inl, 20 samples (LSB) | within 0.5 | -0.173 to +0.239 | -0.145 to +0.226 | -0.187 to +0.245 | +0.330 (tt) |
| bubbles (points) | none | 0 | 0 | 0 | 0 |
| decision (ns) | at most 400 | 342.3 | 359.2 | 335.2 | 277.5 (ss_hot) |
| decision_fast, stretch (ns) | at most 250 | missed | missed | missed | missed |
| supply (uA) | at most 110 | 79.19 to 79.82 | 79.57 to 82.39 | 78.78 to 79.05 | 82.39 (ss_hot) |
| reference (uA) | at most 5 | 2.491 | 2.437 | 2.475 | 2.491 (tt) |
| powerdown at 27 C, stretch (nA) | at most 10 | 0.065 | 0.062 | 0.084 | 0.084 |

The ss_hot and ff_cold columns of the dnl and inl rows are those of `dnl_extremes` and `inl_extremes`. Each sample's figure is its value of largest magnitude, so the ranges give the least and the greatest of those. Every binding row is met after extraction, so no row of this block stands in `signoff/pending`. The fault `ladder_tap_swap` (a patch to the netlist writer that puts comparators 7 and 8 on each other's tap, which the layout draws as written) is caught by the dnl row: -2.13 LSB at tt.

![Transfer curve of the nominal sweep at tt, extracted](figures/flash_transfer.png)

![DNL and INL of the 20 extracted mismatch samples at tt](figures/flash_linearity.png)

Both figures are drawn by `.venv/bin/python tools/flash_plots.py --run build/lead_flash_x2` from the sweeps that the run wrote.

### Taps and decision time

The decision time grows from 263.1 to 342.3 ns at tt with extraction (277.5 to 359.2 ns at ss_hot), which leaves 41 ns under the 400 ns row at ss_hot. In that extraction the taps carry 45 to 121 fF of wiring, up to about 0.5 mm of met4 to the outer comparators, and each stage output about 44 fF (mostly coupling to the tail and mir tracks along the pair row) against the 20 fF the sizer assumed. The falling steps, which set the figure, start from the far end of the range with the tap held by the ladder's own resistance, so both the tap's wiring and the output's slow the decision. Which of the two dominates was not separated by a run. The decision stretch row stays missed.

## Crossings

The thresholds bench was run once, nominal, outside CI, on the extracted layout at eight crossings: `.venv/bin/python tools/flash_crossings.py` (one `signoff sim` call on two cores, `build/flash_crossings/`), on the views of commit 60b80a6 with the layout of the next commit drawn. No crossing shows a bubble, and the nominal DNL and INL stay within 0.004 and 0.072 LSB.

| Crossing | Process, temperature, supply, res and cap | DNL (LSB) | INL (LSB) | Bubbles | T1 (mV) | T15 (mV) |
|---|---|---|---|---|---|---|
| ss_cold | ss, -40 C, 1.8 V, typical | -0.003 | +0.066 | 0 | 316.66 | 534.84 |
| ff_hot_1v71 | ff, 125 C, 1.71 V, typical | -0.004 | +0.064 | 0 | 316.63 | 534.69 |
| sf_cold | sf, -40 C, 1.8 V, typical | -0.002 | +0.069 | 0 | 316.70 | 534.98 |
| sf_hot | sf, 125 C, 1.8 V, typical | -0.003 | +0.072 | 0 | 316.76 | 534.82 |
| fs_cold | fs, -40 C, 1.8 V, typical | -0.003 | +0.050 | 0 | 316.40 | 534.64 |
| fs_hot | fs, 125 C, 1.8 V, typical | -0.003 | +0.045 | 0 | 316.33 | 534.42 |
| tt_rc_low | tt, 27 C, 1.8 V, low | -0.003 | +0.067 | 0 | 316.67 | 534.75 |
| tt_rc_high | tt, 27 C, 1.8 V, high | -0.003 | +0.056 | 0 | 316.51 | 534.74 |

The ideal taps 1 and 15 lie at 315.63 and 534.38 mV. Every crossing sits about 1 mV above them at tap 1, the ladder switch's drop and the comparators' systematic offset, and the resistor sections move the thresholds by no more than 0.2 mV, because the thresholds are ratios of the segments.

## Prediction against simulation

Each threshold of each of the 20 tt samples moves from the nominal sweep by its comparator's offset and its tap's share of the ladder's mismatch. Over every sample and threshold, the rms of those shifts, each divided by its predicted sigma (the comparator's 1.066 mV and the tap's share of the segments' 1.70 %), is 0.977 on the schematic run and 1.073 on the extracted one: `.venv/bin/python tools/flash_plots.py --run build/lead_flash1` (and `--run build/lead_flash_x2`) prints it and fails outside 0.7 to 1.3. The decision time predicted at tt for the step to half an LSB below threshold 1 is 240 ns against 263 ns simulated, and the test compares the two within 0.7 to 1.4. The prediction is poorer for the rising steps to thresholds 8 and 15, 90 and 63 ns against 138 and 147 ns simulated; the cause has not been isolated, and the longest step, which the row judges, is the falling one.
