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

## Schematic sign-off

`signoff/trimmed_comparator.toml` has no layout yet, so every row runs on the schematic and stands in `signoff/pending`. The run was `taskset -c 0,1 signoff run signoff/trimmed_comparator.toml -v -j 2 --out build/trimmed_signoff` on the views that commit fb07ea2 builds, before they were committed, and `signoff run signoff/trimmed_comparator.toml -v -j 4 --out build/lead_trimmed` on the same views gave the same figures.

The first run took 360 s of wall time (687 CPU s) on two cores, inside the plan's 10 minutes for this block. In the clean-clone CI run of commit bfbb795 pinned to two cores, its spec check took 379 s. Every binding row except `monotonic` is met on the schematic.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| residual, 20 samples (mV) | within 0.30 | -0.188 to +0.192 | -0.161 to +0.120 | -0.213 to +0.235 |
| residual_fine, stretch (mV) | within 0.15 | missed | missed | missed |
| step_max, 20 samples (mV) | at most 0.30 | 0.248 | 0.208 | 0.284 |
| step_min, 20 samples (mV) | at least 0.10 | 0.179 | 0.139 | 0.200 |
| range, nominal (mV) | at least 4.5 | 6.58 | 5.32 | 7.32 |
| monotonic, nominal (mV) | at least 0.12 | 0.210 | 0.151 | 0.051, missed |
| supply (uA) | at most 23 | 21.91 | 21.78 | 22.08 |
| drift, stretch (mV) | within 0.49 | -0.063 | | |
| powerdown at 27 C, stretch (nA) | at most 10 | 1.30 | 0.22 | 10.67, missed |

The untrimmed offsets of the samples run from -1.30 to +1.16 mV at tt, -1.03 to +1.25 mV at ss_hot and -1.47 to +1.06 mV at ff_cold, with a sigma of 0.57 to 0.64 mV. The codes found lie between -7 and +6.

The `monotonic` row is missed at ff_cold by the step from code -30 to -31 only (0.051 mV, against 0.24 mV from -29 to -30). Setting the codes in the opposite order gives the same thresholds, so the servo is not the cause, and `tsum` sits at 0.96 V at code -31, which leaves the unit stacks their headroom. The cause was not isolated. The step from +30 to +31 is 0.213 mV. The ss_hot code table has its largest step, 0.279 mV, at the zero crossing.

## Cost of the trim

At full code the trim adds 31 units to the supply (1.18 uA at tt, 0.89 uA at ss_hot and 1.52 uA at ff_cold, predicted). The gain and the unity-gain frequency at full code were not measured on this netlist.
