# ota5t

`ota5t` is the input stage of the single-slope ADC comparator: a PMOS differential pair with an NMOS current-mirror load and a single-ended output. The tail is a PMOS mirror of twenty units fed by a 1 uA reference that the bias generator draws out of `ibias`. An enable input switches the tail and the reference branch off between conversions and clamps the output low, so that a following inverter draws no crossover current. The n-well of the pair is tied to its common source. The sizes below are chosen by `aal size ota5t --spec specs/slope_preamp.toml --tables build/` (see `doc/sizing.md`); the first cut of the plan stays in `specs/ota5t_first_cut.toml` as a record.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.8 V, with crossings down to 1.71 V and no run above 1.8 V; the stage is not specified outside 1.71 to 1.8 V |
| `vss` | supply | ground |
| `inp` | input | non-inverting input |
| `inn` | input | inverting input |
| `out` | output | single-ended output, held low while disabled |
| `ibias` | input | 1 uA reference current drawn out of the pin; the reference diode's gate and drain |
| `en` | input | high enables the stage (1.8 V CMOS) |

## Devices

Every finger is its own instance in the netlist and its own poly finger in the layout.

| Device | Type | Role | Drain, gate, source, bulk | W/L (um) x instances |
|---|---|---|---|---|
| M1, M2 | pfet_01v8 | input pair | `mir`/`out`, `inp`/`inn`, `tail`, `tail` | 5/1 x 200 each |
| M3, M4 | nfet_01v8 | mirror load | `mir`/`out`, `mir`, `vss`, `vss` | 4.3/4 x 2 each |
| M5 | pfet_01v8 | tail | `tail`, `ibias`, `s5`, `vdd` | 2/2 x 20 |
| MR | pfet_01v8 | reference diode | `ibias`, `ibias`, `sr`, `vdd` | 2/2 x 1 |
| MEN | pfet_01v8 | tail enable | `s5`, `en_b`, `vdd`, `vdd` | 1/0.15 x 20 |
| MENR | pfet_01v8 | replica of one MEN unit in the source of MR | `sr`, `en_b`, `vdd`, `vdd` | 1/0.15 x 1 |
| MPU | pfet_01v8 | holds `ibias` at `vdd` while disabled | `ibias`, `en`, `vdd`, `vdd` | 0.42/0.15 x 1 |
| MCL | nfet_01v8 | holds `out` low while disabled | `out`, `en_b`, `vss`, `vss` | 0.42/0.15 x 1 |
| MINVP, MINVN | pfet/nfet_01v8 | inverter, `en` to `en_b` | `en_b`, `en`, `vdd`/`vss` | 0.84/0.15 and 0.42/0.15 |

## Layout

The pair stands in rows of one device each in the order A B B A, with dummy fingers at both ends of every row, so that the centroids of M1 and M2 coincide. Every drain strip is shared by two fingers and is picked up by one contact under a met2 bus for each row. The pair sits in its own n-well with an n-tap ring tied to `tail`. The tail mirror, the enable switches, MPU and the inverter's PMOS sit above it in a second n-well with an n-tap ring at `vdd`, and the load, MCL and the inverter's NMOS sit beside it in a p-tap ring at `vss`. The load stands in one row in the order A B B A, two fingers of M3 (A) and two of M4 (B), with a dummy finger at each end whose gate, source and drain are on `vss`, so that LVS drops it as a shorted device. Because M3 and M4 can share only a `vss` strip, the diffusion is broken on both sides of the M4 fingers. Each dummy then stands between `vss` sources, the two M4 fingers share one `out` drain, and each M3 finger has a `mir` drain of its own at the inner end of an outer island. The drains of M3 are strapped in li to the gates' poly bar, so that the met2 bus of `mir` ends at the first M3 finger and only that of `out` runs the length of the load. The sign-off run below gives an area of 6574.6 um2 and 720.8 fF of wiring in all. The wiring of `out` and `mir` that the sizer uses, 39.43 and 46.50 fF over 200 fingers a side, was measured on this layout by `make wiring`.

![The stage's layout: the pair's eight rows in their well on the left, the load's p-tap ring on the right and the supply well above it (drawn from build/gds/ota5t.gds by tools/layout_pictures.py)](figures/ota5t_layout.png)

## Sign-off

The figures below are from `signoff run signoff/ota5t.toml -v -j 4` on commit f440f47, after `make views`, on the netlist extracted from the layout. The run ended `SIGNOFF OPEN`: DRC (the kit's KLayout deck and Magic's full rules), LVS (450 devices and 7 ports) and every binding row passed, and two planted faults stand open in `signoff/pending`. The offset row is judged on the mean and 3 sigma of 60 mismatch samples at tt. The run's `spec/values.csv` gives the mean minus 3 sigma as -0.842 mV and the mean plus 3 sigma as 2.325 mV, so the mean is 0.742 mV and sigma 0.528 mV.

| Row | Limit | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| DC gain (dB) | >= 45 | 46.85 | 46.07 | 47.32 |
| Unity-gain frequency (MHz) | >= 10 | 11.39 | 10.21 | 13.47 |
| Offset, mean + 3 sigma (mV) | <= 4 | 2.33 | | |
| Phase margin (deg) | >= 60 | 73.7 | 73.2 | 72.9 |
| Supply current (uA) | <= 22 | 20.72 | 20.85 | 20.54 |
| Start-up (us) | <= 2 | 0.72 | 0.69 | 0.78 |
| Thermal input noise at 100 kHz (nV/rtHz), stretch | <= 15 | 18.02 | 21.81 | 14.46 |
| Power-down current at 27 C (nA), stretch | <= 10 | 0.039 | 0.038 | 0.039 |

The unity-gain frequency at ss_hot is the row with the least margin, 2.1 %. The thermal noise row is a stretch row and stays unmet at tt and ss_hot, because the load's channel noise dominates at gm/ID 10.

![Open-loop gain and phase of the extracted stage into 2 pF at tt, ss_hot and ff_cold](figures/ota5t_bode.png)

The Bode plot reruns the sign-off run's own ac decks of the three corners above, and the histogram reads the 60 offset samples of the same run, both by `.venv/bin/python tools/datasheet_figures.py` (60 samples, mean 0.742 mV, sigma 0.528 mV).

![Input offset of the unity-gain buffer, 60 mismatch samples at tt on the extracted netlist](figures/ota5t_offset.png)

## Crossings and common-mode range

The crossing study (`doc/crossings.md`, `.venv/bin/python tools/crossings.py --copy-stage` on this stage) ran the shortest bench of every binding row on the extracted netlist at ss -40 C, ff 125 C, sf and fs at -40, 27 and 125 C, tt at -40 and 125 C, and again at ff 125 C and ss -40 C with 1.71 V. Every crossing meets every binding row.

| Row | Limit | Worst crossing | Figure |
|---|---|---|---|
| DC gain | >= 45 dB | fs 125 C | 45.78 dB |
| Unity-gain frequency | >= 10 MHz | sf 125 C | 10.23 MHz |
| Supply current | <= 22 uA | tt 125 C | 20.85 uA |
| Phase margin | >= 60 deg | fs -40 C | 72.7 deg |
| Offset, mean -/+ 3 sigma (20 samples) | within +/-4 mV | fs -40 C | -0.48 / 2.30 mV |
| Start-up | <= 2 us | sf -40 C | 0.85 us |

Every binding row holds at tt, ss_hot and ff_cold for an input common mode from 0.50 to 0.70 V, with the output at the same voltage. Below 0.50 V the gain row fails first, at ss_hot (44.40 dB at 0.45 V); the converter holds `inn` at 0.55 V, inside the range.

## Enable

The enable study (`doc/enable_study.md`, `.venv/bin/python tools/enable_study.py` on the schematic) compared the present scheme with a switch in the gate of M5 and a live reference, a live reference behind the source switches, and a bias node held on the gate capacitance. The present scheme is kept: start-up meets its row at every corner with a margin of 2.7 times or more, and the only scheme that shortens the first start-up draws 1 uA while disabled, against 0.039 nA.

## Planted faults

| Fault | Must fail | Result of the same run |
|---|---|---|
| `load_min_length` | gain | caught: 21.97 to 26.08 dB |
| `guard_ring_deleted` | the project's guard-ring rule | caught: every gate outside a closed ring |
| `nfet_load_pfet_table` | `aal verify` | caught: 48.37 dB predicted against 42.46 dB simulated at tt |
| `pair_quarter_width` | ugf | not caught: 10.77 to 15.05 MHz, because 50 fingers a side keep most of gm1 on the pfet's gm/ID plateau and carry less capacitance |
| `enable_min_width` | start-up | not caught: 1.28 to 1.48 us, because the bias node sets start-up |
