# Table sizing of ota5t

`aal size ota5t --spec specs/slope_preamp.toml --tables build/` sizes the stage from the tables of `aal characterize`. The specification file holds the design choices only: the gm/ID of the pair (18) and of the load (10) at tt and 27 C, the tail current (20 uA), the reference (1 uA), the input common mode (0.55 V), the load (2 pF), the candidate lengths, the units of the tail mirror and of the enable switch, the power-down devices, and the wiring of `out` and `mir` per pair finger with the run that measured it. The rows, limits and corners come from the limits file that it names, `signoff/ota5t.limits.toml`, so sizing and sign-off hold the same numbers.

## Method

For every pair length and every load length of the specification the sizer finds the gate voltage at the wanted gm/ID on the upper branch of the table at tt and 27 C, and from ID/W the width that carries half the tail current. The drain voltages of that lookup come from an operating point of the unrounded stage, so the pair is read at its own VSD (about 0.68 V) and the load as a diode. The pair is rounded up to whole 5 um fingers, a multiple of four a side, which the common-centroid array draws with every drain shared and which keeps the quarter-width fault whole (985 um gives 200 fingers, not 197). The load is rounded to the 10 nm grid.

At every corner of the limits file the rounded stage is then solved for its operating point. The reference diode MR sets VSG at 1 uA, the tail M5 carries twenty units at its own VSD, the drops of MEN and MENR are taken from the table at full gate drive (the 0.15 um switch is scaled from the shortest characterised length, and the replica makes the two drops equal), the pair's VSG at half the tail current sets the `tail` node above the common mode, and the diode M3 sets `mir`. The tail current is iterated until it changes by less than 1e-7 of itself. Every device is then read at its own VGS and VDS.

| Figure | Prediction |
|---|---|
| DC gain | the small-signal model below at 10 Hz, which reduces to gm1/(gds2 + gds4) with each gds at its own VDS |
| Unity-gain frequency | the first frequency where the model's gain from `inp` falls through 1, as the ac bench drives it |
| Phase margin | 180 degrees plus the phase of the loop gain from `inn` at its crossover, with the input admittance of the replica stage on `out`, as the loop bench measures it |
| Offset | the systematic offset (I2 - I4)/gm2 of the buffer plus 3 sigma, with sigma from the fitted AVT and Abeta and the load referred by gm3/gm1 |
| Supply current | the tail current of the solved operating point plus the reference |
| Start-up | a time-step integration of the reference node charging through MR and of the output slewing with the tail current through the pair's tanh, until `out` is within 1 % of its final value |
| Thermal noise | the square root of 4kT gamma (2 + 2 gm3/gm1)/gm1 with gamma 0.6, the formula and factor of Single-stage and differential amplifiers, section Noise; the kit's `.noise` gives more, so this stretch row is printed and never chosen on |

The small-signal model has three nodes, `tail`, `mir` and `out`. Every transistor stamps its gm and gds, its gate capacitance to source and bulk (cgg - cgd), its gate-drain capacitance, its drain capacitance to source and bulk, and the drain junction from the netlist's ad, pd and w. The drain charge follows the gate by cdg rather than by the reciprocal cgd, so each transistor also carries a transcapacitance (cgd - cdg), which lags its transconductance. For the pair this is 0.71 pF against a gm of 178 uS at tt, and without it the predicted phase margin was 10 degrees high. `out` carries the 2 pF load and its wiring, `mir` its wiring, and `tail` the drain of M5. When the gate-drain capacitance of M4 and the transcapacitances are left out, the model reduces to gm1 (2 + s/wm) / (2 (1 + s/wm)) into the output admittance, with wm the mirror pole.

The wiring figures are stored per pair finger (0.18824 fF on `out` and 0.21765 fF on `mir`, from 38.4 and 44.4 fF over 204 fingers in `signoff extract signoff/ota5t.toml` of commit f17c526) and scaled with each candidate's finger count, because a longer array has longer drain buses.

Each candidate's margin of a row is its distance from the limit as a fraction of the limit, taken at the worst corner. The candidate with the largest smallest margin over the binding rows is kept, and ties go to the smaller gate area. When no candidate meets every row the best one is still written, each predicted miss is printed with its row and corner, and the command exits 0, because sign-off alone judges the rows. The command fails only on a tool error, such as a missing or stale table, a gm/ID above the table's peak, or no candidate with an operating point.

## The candidates

The table below is the output of `aal size ota5t --spec specs/slope_preamp.toml --tables build/` on the tables of `make tables` at commit f440f47. Each cell is the worst-corner margin in percent.

| Pair L (um) | Fingers a side | Load L (um) | Load W per finger (um) | gain | ugf | offset | phase margin | supply | start-up | least |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 148 | 0.5 | 0.57 | -19.5 | 14.7 | -286.6 | 35.9 | 5.4 | 67.5 | -286.6 |
| 0.5 | 148 | 1 | 1.12 | -15.8 | 15.2 | -114.6 | 35.2 | 5.4 | 67.5 | -114.6 |
| 0.5 | 148 | 2 | 2.04 | -14.5 | 14.2 | -39.7 | 33.1 | 5.4 | 67.5 | -39.7 |
| 0.5 | 148 | 4 | 4.3 | -11.9 | 8.8 | 5.4 | 25.6 | 5.4 | 67.5 | -11.9 |
| 1 | 200 | 0.5 | 0.57 | -11.2 | 8.3 | -254.5 | 28.3 | 5.6 | 67.1 | -254.5 |
| 1 | 200 | 1 | 1.12 | -5.0 | 9.0 | -84.0 | 27.3 | 5.6 | 67.1 | -84.0 |
| 1 | 200 | 2 | 2.04 | -2.7 | 7.6 | -9.1 | 26.0 | 5.6 | 67.1 | -9.1 |
| **1** | **200** | **4** | **4.3** | **2.6** | **1.7** | **37.1** | **20.6** | **5.6** | **67.1** | **1.7** |
| 2 | 792 | 0.5 | 0.57 | -9.9 | -15.2 | -243.6 | 25.4 | 5.5 | 65.2 | -243.6 |
| 2 | 792 | 1 | 1.12 | -3.4 | -13.6 | -78.2 | 24.3 | 5.5 | 65.2 | -78.2 |
| 2 | 792 | 2 | 2.04 | -0.9 | -16.1 | -3.0 | 23.7 | 5.5 | 65.2 | -16.1 |
| 2 | 792 | 4 | 4.3 | 4.8 | -22.2 | 44.1 | 21.6 | 5.5 | 65.2 | -22.2 |
| 4 | 1928 | any | | | | | | | | not sized |

Only pair L 1 um with load L 4 um meets every row, as the plan's table study expected, and it is the first cut within rounding (200 fingers a side instead of 204, and a load of two 4.3 um fingers a side, interleaved in the layout, instead of one of 8.4 um). Its smallest margin is the unity-gain frequency at ss_hot. A pair of L 4 um needs 1928 fingers a side, and its transcapacitance (21 pF) carries the input to `mir` so strongly that the model's gain from `inp` never falls through 1 below 10 GHz; those candidates are printed as not sized. The whole command takes 7.2 to 8.8 s of wall time for 16 candidates at three corners (`tools/benchmark_sizing.py --runs 3` on this machine, 8 cores shared with other runs).

## Prediction against extraction

The chosen stage was laid out by `aal layout ota5t` and signed by `signoff run signoff/ota5t.toml -v -j 4` on commit f440f47 (the same stage and wiring as the table above), on the netlist extracted from the layout. The prediction includes the per-finger wiring of `specs/ota5t_wiring.toml` and the junctions.

| Figure | tt predicted | tt extracted | ss_hot predicted | ss_hot extracted | ff_cold predicted | ff_cold extracted |
|---|---|---|---|---|---|---|
| DC gain (dB) | 46.92 | 46.85 | 46.15 | 46.07 | 47.45 | 47.32 |
| Unity-gain frequency (MHz) | 11.33 | 11.39 | 10.17 | 10.21 | 13.38 | 13.47 |
| Phase margin (deg) | 73.3 | 73.7 | 72.8 | 73.2 | 72.4 | 72.9 |
| Supply current (uA) | 20.62 | 20.72 | 20.77 | 20.85 | 20.41 | 20.54 |
| Start-up (us) | 0.60 | 0.72 | 0.52 | 0.69 | 0.66 | 0.78 |

At tt the offset prediction is a mean of 0.79 mV and a sigma of 0.564 mV, against 0.742 mV and 0.528 mV from the 60 mismatch samples of the sign-off run (mean minus and plus 3 sigma of -0.842 and 2.325 mV). The unity-gain frequency at ss_hot is predicted 0.4 % low. Without the junctions the prediction at ss_hot was 11.60 MHz, and without the transcapacitance the phase margin came out 82 to 84 degrees. The start-up estimate ignores the mirror pole and the enable inverter and is 0.1 to 0.2 us short.

## Second simulation

`tests/test_sizing.py` sizes the stage from tables that it characterises itself (L 1, 2 and 4 um at the three corners), writes the views, runs the ac, loop and supply benches of the written netlist at tt in ngspice without wiring, and compares them with the prediction without wiring: gain within 0.5 dB, unity-gain frequency within 8 % (a prediction without the mirror pole is 17 % high), phase margin within 5 degrees and supply current within 2 %. The offset sigma is compared with a hand calculation from the fitted AVT, the areas and gm3/gm1 within 2 %.
