# Trimmed comparator

`trimmed_comparator` is the signed ota5t stage followed by an inverter, with a sign-magnitude current trim of its input offset. A calibration at every enable sets the 6-bit trim code so that the threshold lies within a fraction of the slope converter's LSB of `inn`. It is written by `aal size trimmed-comparator` from `specs/trimmed_comparator.toml` into `build/trimmed_comparator/`.

## Circuit

The stage is sized through the same path as `aal size ota5t --spec specs/slope_preamp.toml` and written with the same devices. Its subcircuit is renamed `ota5tm` only to bring the mirror node `mir` out as an eighth port.

The trim is a 5-bit binary-weighted PMOS current DAC. Bit k has 2^k units, and every unit is its own instances: a 0.42/1 um switch on the supply side, gated by the inverted bit, and a stack of six 0.42/4 um devices with their gates on the stage's reference node `ibias`. No bit shares a switch, so the MSB loses none of its current in one, and the 31 long off switches leak little at 125 C. The summed current on `tsum` is steered by the sign bit through one of two 0.42/0.15 um PMOS devices. Current into `mir` raises the threshold and current into `out` lowers it. The conducting steering device runs saturated as a cascode, so the units' drain capacitance is hidden from `out` and `mir`. At code 0 the DAC carries no current. When the stage is disabled, `mpu` pulls `ibias` to `vdd` and the units turn off with the tail.

The inverter has a weak long pull-up (0.42/1 um) and a 0.42/0.15 um pull-down, so its trip point lies inside the stage's output range at ss_hot and it does not conduct once the comparator has decided.

The unit current is the wanted step times the stage's predicted gm1 at tt (0.21 mV and 176.8 uS give 37.1 nA). The tables hold 5 um fingers, and a narrow pfet carries up to three times their current per um, so the tables only bound the unit's width (1.05 um). The sizer then measures stacks of every width from 0.42 um up to that bound in one ngspice run, mirrored from the stage's reference diode and its enable switch with the drain at 0.9 V, and keeps the closest. The unit current at every corner is measured the same way, and the predicted step is that current over gm1.

| Corner | Unit (nA) | gm1 (uS) | Step (mV) | Range, each side (mV) | Supply at full code (uA) |
|---|---|---|---|---|---|
| tt | 37.9 | 176.8 | 0.214 | 6.65 | 21.79 |
| ss_hot | 28.8 | 166.1 | 0.173 | 5.37 | 21.67 |
| ff_cold | 48.9 | 201.9 | 0.242 | 7.51 | 21.93 |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| inp, inn | input | comparator inputs; the converter holds `inn` at 0.55 V |
| ibias | input | 1 uA reference drawn out of the pin, as for ota5t |
| en | input | enable, high on |
| t4 to t0 | input | trim magnitude, static, t4 is the MSB |
| ts | input | trim sign: low steers into `mir` (threshold up), high into `out` (threshold down) |
| trip | output | high while `inp` is below the threshold |

The signed code is +|code| with `ts` low and -|code| with `ts` high, and the threshold rises with it. Codes -31 to +31 are used.

## Calibration

The threshold is the `inp` at which `trip` crosses vdd/2 with `inn` at 0.55 V. The calibration reads only `trip`, with `inp` held at `inn`:

1. At code 0, a high `trip` means the threshold lies above `inn`, so `ts` is set high. Otherwise it stays low.
2. The magnitude bits are set in turn from t4 down to t0. Each is kept unless `trip` changes from its value at code 0.

The residual keeps the sign of the untrimmed offset and is bounded by the largest step.

## Benches

The benches are written with the netlist into `build/trimmed_comparator/benches/`. In each, `inp` comes from a source that follows `trip` about vdd/2 (gain 1), so one operating point lands on the threshold within the offset over the comparator's gain, or is held at a set level (gain 0). The code bits and the servo's gain are parameters of the bench, so one ngspice process can search with `alterparam` and `reset`. Each reset costs about 2.5 CPU s on a mismatch draw, so the carries and the code table are set by `alter` on the bit sources without a reset.

| Bench | What it does | Figures |
|---|---|---|
| calibration | untrimmed threshold, the search (five resets), the residual, and the thresholds at the carries 0/1, 1/2, 3/4, 7/8 and 15/16 of both signs; the post script `python -m aal.trim_figures calibration` checks that the threshold at code 0 after the resets equals the untrimmed one | `residual_mv`, `code`, `step_max_mv`, `step_min_mv` |
| codes | thresholds at all 63 codes, nominal; post script `codes` | `range_mv`, `step_min_mv` |
| drift | the search at 27 C, then the threshold with that code held at -40 and 125 C, tt; post script `drift` | `drift_mv` |
| supply | at codes -31 and +31, `inp` 10 mV above and below the threshold | `idd_ua`, every value judged |
| powerdown | `en` low, reference off, every bit high | `ipd_na` |
| cost, run by `tools/trimmed_study.py cost`, judged by no row | the stage's gain and ugf from `inp` into 2 pF, the phase margin of the loop through `inn` and the supply, at the threshold of codes 0, +-16 and +-31; post script `cost` | `gain_*_db`, `ugf_*_mhz`, `pm_*_deg`, `idd_*_ua` |

## Schematic sign-off

`signoff/trimmed_comparator.toml` has no layout yet, so every row runs on the schematic and stands in `signoff/pending`. The run was `signoff run signoff/trimmed_comparator.toml -v -j 4 --out build/lead_trimmed3` on the views of commit 4304131, which brings the bench tolerance of the next section. It took 240 s for the spec check on four cores; the first run of the block on two cores (commit fb07ea2) took 360 s of wall time, inside the plan's 10 minutes, and in the clean-clone CI run of commit bfbb795 pinned to two cores its spec check took 379 s. Every binding row is met on the schematic.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| residual, 20 samples (mV) | within 0.30 | -0.188 to +0.192 | -0.161 to +0.119 | -0.213 to +0.235 |
| residual_fine, stretch (mV) | within 0.15 | missed | missed | missed |
| step_max, 20 samples (mV) | at most 0.30 | 0.248 | 0.198 | 0.284 |
| step_min, 20 samples (mV) | at least 0.10 | 0.179 | 0.146 | 0.200 |
| range, nominal (mV) | at least 4.5 | 6.59 | 5.32 | 7.43 |
| monotonic, nominal (mV) | at least 0.12 | 0.212 | 0.171 | 0.239 |
| supply (uA) | at most 23 | 21.91 | 21.78 | 22.08 |
| drift, stretch (mV) | within 0.49 | -0.063 | | |
| powerdown at 27 C, stretch (nA) | at most 10 | 1.30 | 0.22 | 10.67, missed |

The untrimmed offsets of the samples run from -1.30 to +1.16 mV at tt, -1.03 to +1.25 mV at ss_hot and -1.47 to +1.06 mV at ff_cold, with a sigma of 0.57 to 0.64 mV. The codes found lie between -7 and +6.

![Untrimmed and trimmed offsets of the 60 calibration samples of the run above](figures/trimmed_offsets.png)

The histogram is drawn by `.venv/bin/python tools/trimmed_study.py histogram --run build/lead_trimmed3` from the `untrimmed_mv` and `residual_mv` that the calibration post script printed for each sample.

### The bench's tolerance and the monotonic row

The first run (commit fb07ea2) missed the monotonic row at ff_cold: the step from code -30 to -31 read 0.051 mV. A DC sweep of `inp` at that corner gives 0.243 mV for the same step; the servo's operating point had stopped 0.18 mV short of the swept threshold at code -31. An operating point ends once no node moves by more than reltol of its value between iterations, and the default reltol of 1e-3 allows 0.55 mV on `inp`. Every bench now sets `.option reltol=1e-5` (5.5 uV on `inp`); with it the operating point at code -31 agrees with the sweep (-7.855 against -7.856 mV), and `tests/test_trimmed_comparator.py` compares the servo with a sweep at ff -40 C code -31 as well as at tt codes 0 and +31 (the new case fails on the benches of 0701213). The row is met at every corner, and step_min at ss_hot moved from 0.139 to 0.146 mV. The design did not change.

## Cost of the trim

The cost bench (`benches/cost.sp`, which no row judges) holds `inp` at the threshold of codes 0, +-16 and +-31 and measures the stage inside the block into the 2 pF of its own gain and ugf rows, placed on `out`: the open-loop gain and unity-gain frequency from `inp`, and the phase margin of the loop through `inn` (the loop broken at `inn`, which the converter holds). The run was `.venv/bin/python tools/trimmed_study.py cost` on the schematic of the views above (`signoff sim` at tt, ss_hot and ff_cold).

| Corner | Code | Gain (dB) | UGF into 2 pF (MHz) | Phase margin, loop through inn (deg) | Supply at the threshold (uA) |
|---|---|---|---|---|---|
| tt | 0 | 47.06 | 11.58 | 58.20 | 21.49 |
| tt | +16 | 46.96 | 11.54 | 58.68 | 22.09 |
| tt | -16 | 46.95 | 11.67 | 58.08 | 22.09 |
| tt | +31 | 46.86 | 11.49 | 59.15 | 22.66 |
| tt | -31 | 46.85 | 11.74 | 58.01 | 22.66 |
| ss_hot | 0 | 46.17 | 10.36 | 58.36 | 21.99 |
| ss_hot | +16 | 46.10 | 10.33 | 58.75 | 22.46 |
| ss_hot | -16 | 46.09 | 10.42 | 58.27 | 22.46 |
| ss_hot | +31 | 46.03 | 10.30 | 59.12 | 22.91 |
| ss_hot | -31 | 46.01 | 10.47 | 58.17 | 22.91 |
| ff_cold | 0 | 47.54 | 13.71 | 55.21 | 21.03 |
| ff_cold | +16 | 47.42 | 13.64 | 55.89 | 21.81 |
| ff_cold | -16 | 47.39 | 13.87 | 55.00 | 21.82 |
| ff_cold | +31 | 47.28 | 13.54 | 56.60 | 22.54 |
| ff_cold | -31 | 47.24 | 13.98 | 54.90 | 22.56 |

At full code the trim costs the stage at most 0.30 dB of gain (ff_cold), moves its unity-gain frequency by -1.2 % to +2.0 %, changes the phase margin by -0.3 to +1.4 degrees, and adds 1.17 uA (tt), 0.92 uA (ss_hot) and 1.52 uA (ff_cold) of supply, the 31 units. The supply here is taken at the threshold, where the output inverter conducts; the supply row takes it 10 mV either side.

The phase margin of this loop is not the stage's phase-margin row (73.7 degrees at tt): that row's bench loads `out` with a replica stage's inverting gate, as in unity feedback, and here `inn` is driven from a source. The same loop on the stage alone, with no trim and no inverter, gives 58.26 degrees at tt, so the difference lies in the load, not in the trim. `tests/test_trimmed_comparator.py` checks the bench at tt, code 0: the gain against two operating points 10 uV either side of the threshold (within 0.3 dB), the ugf against gm1/(2 pi 2 pF) from the sizer's gm1 (between 0.70 and 1.02 of it), the supply added at full code against 31 predicted units (within 10 %), and the phase margin against that loop on the stage alone (within 1.5 degrees).
