# Trimmed comparator

`trimmed_comparator` is the signed ota5t stage followed by an inverter, with a sign-magnitude current trim of its input offset. A calibration at every enable sets the 6-bit trim code so that the threshold lies within a fraction of the slope converter's LSB of `inn`. It is written by `aal size trimmed-comparator` from `specs/trimmed_comparator.toml` into `build/trimmed_comparator/`.

## Circuit

The stage is sized through the same path as `aal size ota5t --spec specs/slope_preamp.toml` and written with the same devices. Its subcircuit is renamed `ota5tm` only to bring the mirror node `mir` out as an eighth port.

The trim is a 5-bit binary-weighted PMOS current DAC. Bit k has 2^k units, and every unit is its own instances: a stack of six 0.42/4 um devices from `vdd` with their gates on the stage's reference node `ibias`, and a 0.42/1 um switch between the stack and `tsum`, gated by the inverted bit. No bit shares a switch, so the MSB loses none of its current in one, and the 31 long off switches leak little at 125 C. The switch sits on the `tsum` side of its stack, so an off unit's stack rests at `vdd` through its own conducting devices. With the switch on the supply side (the design of commit 4304131), the nodes of an off stack were held only by subthreshold leakage between two off devices, and every operating point of the benches took twice as long (a calibration sample at tt took 14.8 s against 7.6 s on the schematic). The summed current on `tsum` is steered by the sign bit through one of two 0.42/0.15 um PMOS devices. Current into `mir` raises the threshold and current into `out` lowers it. The conducting steering device runs saturated as a cascode, so the units' drain capacitance is hidden from `out` and `mir`. At code 0 the DAC carries no current. When the stage is disabled, `mpu` pulls `ibias` to `vdd` and the units turn off with the tail.

The inverter has a weak long pull-up (0.42/1 um) and a 0.42/0.15 um pull-down, so its trip point lies inside the stage's output range at ss_hot and it does not conduct once the comparator has decided.

The unit current is the wanted step times the stage's predicted gm1 at tt (0.21 mV and 176.8 uS give 37.1 nA). The tables hold 5 um fingers, and a narrow pfet carries up to three times their current per um, so the tables only bound the unit's width (1.05 um). The sizer then measures units of every width from 0.42 um up to that bound in one ngspice run, mirrored from the stage's reference diode and its enable switch with `tsum` at 0.9 V, and keeps the closest. The unit current at every corner is measured the same way, and the predicted step is that current over gm1. The table is the report of `aal size trimmed-comparator` on commit 0b404be.

| Corner | Unit (nA) | gm1 (uS) | Step (mV) | Range, each side (mV) | Supply at full code (uA) |
|---|---|---|---|---|---|
| tt | 38.4 | 176.8 | 0.217 | 6.73 | 21.80 |
| ss_hot | 29.1 | 166.1 | 0.175 | 5.43 | 21.68 |
| ff_cold | 49.5 | 201.9 | 0.245 | 7.61 | 21.95 |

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

The benches are written with the netlist into `build/trimmed_comparator/benches/`. In each, `inp` comes from a source that follows `trip` about vdd/2 (gain 1), so one operating point lands on the threshold within the offset over the comparator's gain, or is held at a set level (gain 0). The code bits and the servo's gain are parameters of the bench, so one ngspice process can search with `alterparam` and `reset`. A reset reloads the circuit, so the carries and the code table are set by `alter` on the bit sources without one. On the extracted netlist a calibration sample takes 7 to 16 s on one core (means of 8.6, 7.2 and 11.0 s at tt, ss_hot and ff_cold), nearly all of it in its 25 operating points; the five resets take about 1 s of it. The benches add 1 Tohm from every node to ground (`.option rshunt=1e12`, the size of the default gmin), without which most operating points at 27 and -40 C fell back to gmin stepping and a sample took about 20 s. The power-down bench, which measures nanoamperes, goes without it.

| Bench | What it does | Figures |
|---|---|---|
| calibration | untrimmed threshold, the search (five resets), the residual, and the thresholds at the carries 0/1, 1/2, 3/4, 7/8 and 15/16 of both signs; the post script `python -m aal.trim_figures calibration` checks that the threshold at code 0 after the resets equals the untrimmed one | `residual_mv`, `code`, `step_max_mv`, `step_min_mv` |
| codes | thresholds at all 63 codes, nominal; post script `codes` | `range_mv`, `step_min_mv` |
| drift | the search at 27 C, then the threshold with that code held at -40 and 125 C, tt; post script `drift` | `drift_mv` |
| supply | at codes -31 and +31, `inp` 10 mV above and below the threshold | `idd_ua`, every value judged |
| powerdown | `en` low, reference off, every bit high | `ipd_na` |
| cost, run by `tools/trimmed_study.py cost`, judged by no row | the stage's gain and ugf from `inp` into 2 pF, the phase margin of the loop through `inn` and the supply, at the threshold of codes 0, +-16 and +-31; post script `cost` | `gain_*_db`, `ugf_*_mhz`, `pm_*_deg`, `idd_*_ua` |

## Layout

`aal layout trimmed-comparator` draws the block from `sizing.json` into `build/gds/trimmed_comparator.gds`. The devices are taken from the lines that the sizer's output step writes, so a change there reaches the netlist, the benches and the layout alike. The signed ota5t cell is placed as an instance and checked shape for shape against the cell that its sizing draws. The trim reaches `mir` and `out` from the stage's own met3 trunks, which drop into a met4 channel under the stage, so the stage is not redrawn.

![Layout of the trimmed comparator: the stage at the top left, the steering devices and inverters below it, the unit array at the lower right](figures/trimmed_comparator_layout.png)

The 31 units form a common-centroid array of 11 rows of three places. Place p of the sequence (counted from 1) takes bit 4 - t, where 2^t is the largest power of two that divides p:

    4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4

The sequence is a palindrome about the single t0 unit, and it is folded row by row with one dummy place at each end, so every bit's centroid lies at the array's centre in both directions and a linear gradient shifts no bit against another. Each unit is one diffusion island of its six stack fingers and its switch finger, with the inner nodes left uncontacted, and neighbouring units share their `vdd` or `tsum` strip. Every row carries a dummy finger at each end and sits in its own n-well guard ring. On the fingers that `aal layout trimmed-comparator` draws from the sizing of commit 0b404be, the centroid of t0 lies 0.645 um and that of t4 0.081 um from the array's centre, against a unit pitch of about 26.7 um. The steering devices, the six bit inverters and the output inverter form a cell of single-finger islands placed next to the drops of `mir` and `out`. Every MOS gate lies inside a guard ring of its own type (`make rules`, 737 gates).

The ports and the inner nets `out`, `mir` and `tsum` are labelled on met4 in the top cell. LVS compares 683 devices and 13 ports. In an extraction by `signoff run signoff/trimmed_comparator.toml --only drc,lvs,pex` (`build/helper_trim_drc`), made before the unit switches moved to the `tsum` side in commit 0b404be and not repeated after, the wiring adds 56.7 fF to `out` and 56.9 fF to `mir`, against 39.4 and 46.5 fF on the stage extracted alone, and 349.6 fF to `ibias` and 171.9 fF to `tsum`, from the met2 tracks of the array's rows.

## Sign-off

`signoff/trimmed_comparator.toml` runs DRC, LVS with device sizes, extraction and every row on the extracted layout at tt, ss_hot and ff_cold, with 20 mismatch samples a corner on the calibration rows, and the planted fault `trim_msb_open`. The run was `taskset -c 0,1 signoff run signoff/trimmed_comparator.toml -v -j 2 --out build/lead_trimmed_x2` on the views of commit 66761dd, which gives the benches `.option rshunt=1e12`. It ended in SIGNOFF PASS after 6 min 9 s of wall time on two cores (the spec check 311 s, the fault 58 s); the plan's budget is 10 minutes. The same run without the shunt (`build/lead_trimmed_x1`, commit 0b404be) took 9 min 38 s, and no figure of the two runs differs by more than 2.4 uV (the range row) or 2.4 nA (the supply row). The schematic column comes from `signoff sim signoff/trimmed_comparator.toml calibration codes drift supply powerdown --schematic -j 2 --out build/lead_trimmed_s1` on commit 0b404be (4 min 9 s on two cores). Extraction renumbers the devices, so a sample's mismatch draw differs between the two netlists, and the samples are compared as sets.

| Row | Limit | tt | ss_hot | ff_cold | Worst on the schematic |
|---|---|---|---|---|---|
| residual, 20 samples (mV) | within 0.30 | -0.201 to +0.204 | -0.132 to +0.165 | -0.221 to +0.178 | +0.236 (ff_cold) |
| residual_fine, stretch (mV) | within 0.15 | missed | missed | missed | missed |
| step_max, 20 samples (mV) | at most 0.30 | 0.247 | 0.196 | 0.286 | 0.270 (ff_cold) |
| step_min, 20 samples (mV) | at least 0.10 | 0.193 | 0.158 | 0.217 | 0.149 (ss_hot) |
| range, nominal (mV) | at least 4.5 | 6.66 | 5.38 | 7.53 | 5.38 (ss_hot) |
| monotonic, nominal (mV) | at least 0.12 | 0.215 | 0.173 | 0.242 | 0.173 (ss_hot) |
| supply (uA) | at most 23 | 21.93 | 21.80 | 22.10 | 22.10 (ff_cold) |
| drift, stretch (mV) | within 0.49 | -0.061 | | | -0.061 |
| powerdown at 27 C, stretch (nA) | at most 10 | 1.37 | 0.29 | 10.74, missed | 10.74, missed |

Every binding row is met after extraction, so no row of this block stands in `signoff/pending`. The fault `trim_msb_open` (a patch to the sizer's output step that puts the 16 MSB units' switches on a net of their own, so that it reaches the netlist, the benches and the layout) is caught by the range row: 2.61 mV at ss_hot against at least 4.5 mV.

The untrimmed offsets of the extracted samples have a mean of -0.09, +0.09 and -0.22 mV and a sigma of 0.58, 0.52 and 0.59 mV at tt, ss_hot and ff_cold. The codes found lie between -6 and +4.

![Untrimmed and trimmed offsets of the 60 calibration samples of the extracted run](figures/trimmed_offsets.png)

The histogram is drawn by `.venv/bin/python tools/trimmed_study.py histogram --run build/lead_trimmed_x1 --label "extracted layout"` (the run without the shunt) from the `untrimmed_mv` and `residual_mv` that the calibration post script printed for each sample.

The powerdown stretch row is missed in the ff section at 27 C by the same 10.74 nA on the schematic, so the layout adds nothing to it.

### The bench's tolerance and the monotonic row

The first schematic run of the block (commit fb07ea2, with the unit switches on the supply side) missed the monotonic row at ff_cold: the step from code -30 to -31 read 0.051 mV. A DC sweep of `inp` at that corner gives 0.243 mV for the same step; the servo's operating point had stopped 0.18 mV short of the swept threshold at code -31. An operating point ends once no node moves by more than reltol of its value between iterations, and the default reltol of 1e-3 allows 0.55 mV on `inp`. Every bench now sets `.option reltol=1e-5` (5.5 uV on `inp`); with it the operating point at code -31 agrees with the sweep (-7.855 against -7.856 mV), and `tests/test_trimmed_comparator.py` compares the servo with a sweep at tt codes 0 and +31. At ff -40 C and code -31 a sweep case failed on the benches of commit 0701213. With the present units every point of a sweep there needs gmin stepping, so that case is now a bracket: two operating points of the open comparator 5 uV either side of the servo's threshold must fall on either side of vdd/2. On the present design it also passes with the old tolerance, so it guards the tolerance only where the operating point is hard to find. On the schematic of that design the row was then met at every corner (0.171 mV at ss_hot), and step_min at ss_hot moved from 0.139 to 0.146 mV; the design did not change for it.

## Crossings

The calibration bench was run once, outside CI, on the extracted layout at six crossings with 5 mismatch samples each: `.venv/bin/python tools/trimmed_study.py crossings` on the views of commit 0b404be (one `signoff sim` call on two cores, `build/trim_crossings/`). Every crossing meets the residual and both step rows.

| Crossing | Process, temperature, supply | Residual (mV) | Largest step (mV) | Least step (mV) | Codes |
|---|---|---|---|---|---|
| ss_cold | ss, -40 C, 1.8 V | -0.140 to +0.147 | 0.236 | 0.196 | -2 to +3 |
| ff_hot_1v71 | ff, 125 C, 1.71 V | -0.170 to +0.158 | 0.221 | 0.187 | -1 to +4 |
| sf_cold | sf, -40 C, 1.8 V | -0.167 to +0.003 | 0.238 | 0.196 | -1 to +4 |
| sf_hot | sf, 125 C, 1.8 V | -0.158 to +0.049 | 0.193 | 0.163 | -1 to +5 |
| fs_cold | fs, -40 C, 1.8 V | -0.216 to +0.041 | 0.270 | 0.226 | -3 to +1 |
| fs_hot | fs, 125 C, 1.8 V | -0.063 to +0.179 | 0.221 | 0.189 | -4 to +1 |

The largest step, 0.270 mV at fs_cold, stays under the ff_cold figure of the sign-off (0.286 mV), and the least, 0.163 mV at sf_hot, above the ss_hot one (0.158 mV), so the locked corners bound the steps of these crossings.

## Cost of the trim

The cost bench (`benches/cost.sp`, which no row judges) holds `inp` at the threshold of codes 0, +-16 and +-31 and measures the stage inside the block into the 2 pF of its own gain and ugf rows, placed on `out`: the open-loop gain and unity-gain frequency from `inp`, and the phase margin of the loop through `inn` (the loop broken at `inn`, which the converter holds). The table below was run with `.venv/bin/python tools/trimmed_study.py cost --out build/trim_cost_s3` on the schematic of commit 0b404be.

| Corner | Code | Gain (dB) | UGF into 2 pF (MHz) | Phase margin, loop through inn (deg) | Supply at the threshold (uA) |
|---|---|---|---|---|---|
| tt | 0 | 47.06 | 11.58 | 58.20 | 21.49 |
| tt | +16 | 46.96 | 11.54 | 58.68 | 22.10 |
| tt | -16 | 46.95 | 11.67 | 58.08 | 22.10 |
| tt | +31 | 46.85 | 11.48 | 59.16 | 22.67 |
| tt | -31 | 46.85 | 11.73 | 58.01 | 22.68 |
| ss_hot | 0 | 46.17 | 10.36 | 58.37 | 21.99 |
| ss_hot | +16 | 46.10 | 10.32 | 58.73 | 22.46 |
| ss_hot | -16 | 46.09 | 10.41 | 58.31 | 22.47 |
| ss_hot | +31 | 46.03 | 10.27 | 59.10 | 22.92 |
| ss_hot | -31 | 46.02 | 10.45 | 58.31 | 22.92 |
| ff_cold | 0 | 47.54 | 13.72 | 55.23 | 21.03 |
| ff_cold | +16 | 47.41 | 13.64 | 55.90 | 21.82 |
| ff_cold | -16 | 47.39 | 13.87 | 55.00 | 21.83 |
| ff_cold | +31 | 47.28 | 13.54 | 56.62 | 22.56 |
| ff_cold | -31 | 47.24 | 13.98 | 54.90 | 22.58 |

At full code the trim costs the stage at most 0.30 dB of gain (ff_cold), moves its unity-gain frequency by -1.3 % to +1.9 %, changes the phase margin by -0.3 to +1.4 degrees, and adds 1.19 uA (tt), 0.93 uA (ss_hot) and 1.55 uA (ff_cold) of supply, the 31 units. The supply here is taken at the threshold, where the output inverter conducts; the supply row takes it 10 mV either side.

The phase margin of this loop is not the stage's phase-margin row (73.7 degrees at tt): that row's bench loads `out` with a replica stage's inverting gate, as in unity feedback, and here `inn` is driven from a source. The same loop on the stage alone, with no trim and no inverter, gives 58.26 degrees at tt, so the difference lies in the load, not in the trim. `tests/test_trimmed_comparator.py` checks the bench at tt, code 0: the gain against two operating points 10 uV either side of the threshold (within 0.3 dB), the ugf against gm1/(2 pi 2 pF) from the sizer's gm1 (between 0.70 and 1.02 of it), the supply added at full code against 31 predicted units (within 10 %), and the phase margin against that loop on the stage alone (within 1.5 degrees).

### The extracted wiring at ss_hot

The trim adds wiring to `out` and `mir` (56.7 and 56.9 fF against 39.4 and 46.5 fF on the stage alone, in the extraction above) and its steering devices' drains. The runs were `.venv/bin/python tools/trimmed_study.py cost --corners ss_hot` with and without `--extracted` on the views of commit 0b404be.

| Code | UGF, schematic (MHz) | UGF, extracted (MHz) | Phase margin, schematic (deg) | Phase margin, extracted (deg) |
|---|---|---|---|---|
| 0 | 10.36 | 9.91 | 58.37 | 59.89 |
| +16 | 10.32 | 9.88 | 58.73 | 60.06 |
| -16 | 10.41 | 10.03 | 58.31 | 59.93 |
| +31 | 10.27 | 9.85 | 59.10 | 60.39 |
| -31 | 10.45 | 10.08 | 58.31 | 59.73 |

Extraction lowers the unity-gain frequency into 2 pF by 3.6 to 4.3 % at every code, and mid or full code moves it by at most 0.6 % from code 0 on either netlist. The gain (46.0 to 46.2 dB) and the supply do not change with extraction. Inside the block the stage drives only the inverter, not 2 pF, so these figures describe the stage and are judged by no row of this block. They lie under the stage's own 10 MHz ugf row (10.21 MHz on the stage's extracted layout alone), by up to 0.15 MHz at code +31, because `out` carries the inverter, the steering drain and 17 fF more wiring.

## Run times

A clean-clone CI run of commit cb2e3b4 (`CI=true bash .ci/run`, HOME empty, a copy of `shared/` beside the clone, pinned to two cores with `taskset -c 0,1`) took 24 min 37 s and exited 0, while other runs shared the machine's other cores. pytest (827 tests and one strict xfail) took 7 min 47 s, the stage's sign-off spec 69 s and faults 149 s, the slope comparator's spec 172 s and fault 54 s, and this block's spec 297 s and fault 61 s, inside the plan's 10 minutes for it.
