# ota5t

`ota5t` is the input stage of the single-slope ADC comparator: a PMOS differential pair with an NMOS current-mirror load and a single-ended output. The tail is a PMOS mirror of twenty units fed by a 1 uA reference that the bias generator draws out of `ibias`. An enable input switches the tail and the reference branch off between conversions and clamps the output low, so that a following inverter draws no crossover current. The n-well of the pair is tied to its common source. The sizes below are chosen by `aal size ota5t --spec specs/slope_preamp.toml --tables build/` (see `doc/sizing.md`); the first cut of the plan stays in `specs/ota5t_first_cut.toml` as a record.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.8 V |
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
| M3, M4 | nfet_01v8 | mirror load | `mir`/`out`, `mir`, `vss`, `vss` | 8.6/4 x 1 each |
| M5 | pfet_01v8 | tail | `tail`, `ibias`, `s5`, `vdd` | 2/2 x 20 |
| MR | pfet_01v8 | reference diode | `ibias`, `ibias`, `sr`, `vdd` | 2/2 x 1 |
| MEN | pfet_01v8 | tail enable | `s5`, `en_b`, `vdd`, `vdd` | 1/0.15 x 20 |
| MENR | pfet_01v8 | replica of one MEN unit in the source of MR | `sr`, `en_b`, `vdd`, `vdd` | 1/0.15 x 1 |
| MPU | pfet_01v8 | holds `ibias` at `vdd` while disabled | `ibias`, `en`, `vdd`, `vdd` | 0.42/0.15 x 1 |
| MCL | nfet_01v8 | holds `out` low while disabled | `out`, `en_b`, `vss`, `vss` | 0.42/0.15 x 1 |
| MINVP, MINVN | pfet/nfet_01v8 | inverter, `en` to `en_b` | `en_b`, `en`, `vdd`/`vss` | 0.84/0.15 and 0.42/0.15 |

## Layout

The pair stands in rows of one device each in the order A B B A, with dummy fingers at both ends of every row, so that the centroids of M1 and M2 coincide. Every drain strip is shared by two fingers and is picked up by one contact under a met2 bus for each row. The pair sits in its own n-well with an n-tap ring tied to `tail`. The tail mirror, the enable switches, MPU and the inverter's PMOS sit above it in a second n-well with an n-tap ring at `vdd`, and the load, MCL and the inverter's NMOS sit beside it in a p-tap ring at `vss`. The load stands in one row in the order A B B A, two fingers of M3 (A) and two of M4 (B), with a dummy finger at each end whose gate, source and drain are on `vss`, so that LVS drops it as a shorted device. Because M3 and M4 can share only a `vss` strip, the diffusion is broken on both sides of the M4 fingers. Each dummy then stands between `vss` sources, the two M4 fingers share one `out` drain, and each M3 finger has a `mir` drain of its own at the inner end of an outer island. The drains of M3 are strapped in li to the gates' poly bar, and `mir` leaves the bar at its first gate for the trunk, so that the met2 bus of `mir` ends at the first M3 finger and only that of `out` runs the length of the load. The run `signoff run signoff/ota5t.toml --only drc,lvs,pex,spec -v -j 2` passed DRC and LVS (450 devices and 7 ports) and gives an area of 6574.6 um2 and 720.8 fF of wiring in all, against 5493.5 um2 and 715.7 fF with the single-finger load (run below). The same run gives a unity-gain frequency of 10.21 MHz and a gain of 46.07 dB at ss_hot, against 10.26 MHz and 45.89 dB in the table below, which was taken with the single-finger load. The wiring of `out` and `mir` that the sizer uses, 39.43 and 46.50 fF over 200 fingers a side, was measured on this layout by `make wiring`.

## Sign-off

The figures below are from `signoff run signoff/ota5t.toml -v` on the sized stage (the run of `doc/sizing.md`), after `make views`, on the netlist extracted from the layout. The run ended `SIGNOFF OPEN`: DRC (the kit's KLayout deck and Magic's full rules), LVS (448 devices and 7 ports) and every binding row passed, and two planted faults stand open in `signoff/pending`. The offset row is judged on the mean and 3 sigma of 60 mismatch samples at tt. The run's `spec/values.csv` gives the mean minus 3 sigma as -0.692 mV and the mean plus 3 sigma as 2.374 mV, so the mean is 0.841 mV and sigma 0.511 mV.

| Row | Limit | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| DC gain (dB) | >= 45 | 46.73 | 45.89 | 47.24 |
| Unity-gain frequency (MHz) | >= 10 | 11.45 | 10.26 | 13.54 |
| Offset, mean + 3 sigma (mV) | <= 4 | 2.37 | | |
| Phase margin (deg) | >= 60 | 73.9 | 73.5 | 73.2 |
| Supply current (uA) | <= 22 | 20.72 | 20.85 | 20.54 |
| Start-up (us) | <= 2 | 0.72 | 0.69 | 0.78 |
| Thermal input noise at 100 kHz (nV/rtHz), stretch | <= 15 | 18.31 | 22.12 | 14.70 |
| Power-down current at 27 C (nA), stretch | <= 10 | 0.039 | 0.038 | 0.039 |

The unity-gain frequency at ss_hot is the row with the least margin, 2.6 %. The thermal noise row is a stretch row and stays unmet at tt and ss_hot, because the load's channel noise dominates at gm/ID 10.

## Planted faults

| Fault | Must fail | Result of the same run |
|---|---|---|
| `load_min_length` | gain | caught: 22.05 to 25.83 dB |
| `guard_ring_deleted` | the project's guard-ring rule | caught: every gate outside a closed ring |
| `pair_quarter_width` | ugf | not caught: 10.79 to 15.09 MHz, because 50 fingers a side keep most of gm1 on the pfet's gm/ID plateau and carry less capacitance |
| `enable_min_width` | start-up | not caught: 1.28 to 1.48 us, because the bias node sets start-up |
