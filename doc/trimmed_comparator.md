# Trimmed comparator

`trimmed_comparator` is the signed ota5t stage followed by an inverter, with a sign-magnitude current trim of its input offset. A calibration at every enable sets the 6-bit trim code so that the threshold lies within a fraction of the slope converter's LSB of `inn`. It is written by `aal size trimmed-comparator` from `specs/trimmed_comparator.toml` into `build/trimmed_comparator/`.

## Circuit

The stage is sized through the same path as `aal size ota5t --spec specs/slope_preamp.toml` and written with the same devices. Its subcircuit is renamed `ota5tm` only to bring the mirror node `mir` out as an eighth port.

The trim is a 5-bit binary-weighted PMOS current DAC. Bit k has 2^k units, and every unit is its own instances: a stack of four 0.72/8 um devices from `vdd` with their gates on the stage's reference node `ibias`, and a 0.72/1 um switch, as wide as the stack, between the stack and `tsum`, gated by the inverted bit. No bit shares a switch, so the MSB loses none of its current in one, and the 31 long off switches leak little at 125 C. The switch sits on the `tsum` side of its stack, so an off unit's stack rests at `vdd` through its own conducting devices. With the switch on the supply side, the nodes of an off stack were held only by subthreshold leakage between two off devices, and every operating point of the benches took twice as long. The summed current on `tsum` is steered by the sign bit through one of two 0.42/0.15 um PMOS devices. Current into `mir` raises the threshold and current into `out` lowers it. The conducting steering device runs saturated as a cascode, so the units' drain capacitance is hidden from `out` and `mir`. At code 0 the DAC carries no current. When the stage is disabled, `mpu` pulls `ibias` to `vdd` and the units turn off with the tail.

The inverter has a weak long pull-up (0.42/1 um) and a 0.42/0.15 um pull-down, so its trip point lies inside the stage's output range at ss_hot and it does not conduct once the comparator has decided.

The unit current is the wanted step times the stage's predicted gm1 at tt (0.19 mV and 176.8 uS give 33.6 nA). The tables hold 5 um fingers up to L 4 um, so the stack of four 8 um devices is read from them as a stack of eight 4 um devices, and a narrow pfet carries more current per um than a 5 um finger, so the tables only bound the unit's width (2.00 um). The sizer then measures units of every width from 0.42 um up to that bound in one ngspice run, mirrored from the stage's reference diode and its enable switch with `tsum` at 0.9 V, and keeps the closest (0.72 um). A unit current more than 5 % over the wanted one at the least width, or under it at the bound, is refused with the advice to lengthen or shorten the stack. The unit current at every corner is measured the same way, and the predicted step is that current over gm1. The table is the report of `aal size trimmed-comparator` on commit 785a77c.

| Corner | Unit (nA) | gm1 (uS) | Step (mV) | Range, each side (mV) | Supply at full code (uA) |
|---|---|---|---|---|---|
| tt | 33.5 | 176.8 | 0.190 | 5.88 | 21.65 |
| ss_hot | 33.5 | 166.1 | 0.202 | 6.25 | 21.81 |
| ff_cold | 33.2 | 201.9 | 0.164 | 5.09 | 21.44 |

Devices of 8 um wider than the kit's narrowest pfet bin (0.42 to 0.55 um) carry nearly the same current at the three corners, so the step goes as 1/gm1. It is smallest at ff_cold, which the range row bounds, and largest at ss_hot, where the step rows meet the units' mismatch. Units in the narrowest bin draw about 1.7 times as much at ff_cold as at ss_hot and move the largest step to ff_cold with 40 % more than the least: the report of `aal size trimmed-comparator` on commit 1613e08, with six 0.42/4 um devices a unit, gave 49.5 nA and 0.245 mV at ff_cold against 29.1 nA and 0.175 mV at ss_hot.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V, with crossings down to 1.71 V and no run above 1.8 V; the block is not specified outside 1.71 to 1.8 V, and ground |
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

The residual keeps the sign of the untrimmed offset and is bounded by the largest step. Each decision must be read once `trip` has settled. The benches read every decision from an operating point, so the residual figures assume settled decisions, and no run of the project measures the wait after `en` or after a code change, so that wait is not specified.

## Benches

The benches are written with the netlist into `build/trimmed_comparator/benches/`. In each, `inp` comes from a source that follows `trip` about vdd/2 (gain 1), so one operating point lands on the threshold within the offset over the comparator's gain, or is held at a set level (gain 0). The code bits and the servo's gain are parameters of the bench, so one ngspice process can search with `alterparam` and `reset`. A reset reloads the circuit, so the carries and the code table are set by `alter` on the bit sources without one. In the sign-off run below, a calibration sample on the extracted netlist took 6 to 15 s of wall time on one core (means of 10.1, 8.2 and 9.6 s at tt, ss_hot and ff_cold), nearly all of it in its 25 operating points. The benches add 1 Tohm from every node to ground (`.option rshunt=1e12`, the size of the default gmin), without which most operating points at 27 and -40 C fell back to gmin stepping and a sample took about 20 s. The power-down bench, which measures nanoamperes, adds 10 Pohm instead (see Sign-off).

| Bench | What it does | Figures |
|---|---|---|
| calibration | untrimmed threshold, the search (five resets), the residual, and the thresholds at the carries 0/1, 1/2, 3/4, 7/8 and 15/16 of both signs; the post script `python -m aal.trim_figures calibration` checks that the threshold at code 0 after the resets equals the untrimmed one | `residual_mv`, `code`, `step_max_mv`, `step_min_mv`, and the step across each carry in the direction of the code, named by the code on its far side from 0 (`carry_p16_mv` from 15 to 16, `carry_m16_mv` from -15 to -16) |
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

The sequence is a palindrome about the single t0 unit, and it is folded row by row with one dummy place at each end, so every bit's centroid lies at the array's centre in both directions and a linear gradient shifts no bit against another. Each unit is one diffusion island of its four stack fingers and its switch finger, with the inner nodes left uncontacted, and neighbouring units share their `vdd` or `tsum` strip. Every row carries a dummy finger at each end and sits in its own n-well guard ring. On the fingers that `aal layout trimmed-comparator` draws from the sizing of commit 785a77c, the centroid of t0 lies 0.645 um and that of t4 0.081 um from the array's centre, against a unit pitch of about 34.5 um, and the array is 135.8 by 97.1 um. The steering devices, the six bit inverters and the output inverter form a cell of single-finger islands placed next to the drops of `mir` and `out`. Every MOS gate lies inside a guard ring of its own type (`make rules`, 671 gates).

The ports and the inner nets `out`, `mir` and `tsum` are labelled on met4 in the top cell. LVS compares 621 devices and 13 ports. In the extracted netlist of the sign-off run below, the capacitors that touch each net add up to 56.7 fF on `out` and 56.9 fF on `mir`, against 39.4 and 46.5 fF on the stage extracted alone, and to 426.7 fF on `ibias` and 216.1 fF on `tsum`, mostly from the met2 tracks of the array's rows.

## Sign-off

`signoff/trimmed_comparator.toml` runs DRC, LVS with device sizes, extraction and every row on the extracted layout at tt, ss_hot and ff_cold, with 20 mismatch samples a corner on the calibration rows, and the planted fault `trim_msb_open`. Besides the locked rows it holds two of its own, `major_carry_up` and `major_carry_down`. They judge the step across the major carry of each sign (code 15 to 16 and -15 to -16, where the 16 units of t4 replace the 15 below them) by its mean and 3 sigma over the same 20 samples, within the limits of step_min and step_max, because the largest of the 200 carry steps of 20 dice depends on which dice are drawn.

The run was `taskset -c 6,7 signoff run signoff/trimmed_comparator.toml -v -j 2 --out build/signoff_trimmed_new2` on the views of commit 785a77c. It ended in SIGNOFF PASS after 6 min 54 s of wall time on two cores (the spec check 325 s, the fault 88 s) while five other cores ran ngspice. The schematic column comes from `signoff sim signoff/trimmed_comparator.toml calibration codes drift supply powerdown --schematic -j 2 --out build/trim34_sch` on the same views. Extraction renumbers the devices, so a sample's mismatch draw differs between the two netlists, and the samples are compared as sets.

| Row | Limit | tt | ss_hot | ff_cold | Worst on the schematic |
|---|---|---|---|---|---|
| residual, 20 samples (mV) | within 0.30 | -0.171 to +0.156 | -0.152 to +0.198 | -0.154 to +0.122 | -0.185 (ss_hot) |
| residual_fine, stretch (mV) | within 0.15 | missed | missed | missed | missed |
| step_max, 20 samples (mV) | at most 0.30 | 0.207 | 0.217 | 0.183 | 0.221 (ss_hot) |
| step_min, 20 samples (mV) | at least 0.10 | 0.170 | 0.185 | 0.144 | 0.128 (ff_cold) |
| major_carry_up, mean and 3 sigma of 20 samples (mV) | 0.10 to 0.30 | 0.157 to 0.212 | 0.173 to 0.220 | 0.129 to 0.188 | 0.120 (ff_cold) |
| major_carry_down, the same (mV) | 0.10 to 0.30 | 0.158 to 0.214 | 0.175 to 0.223 | 0.130 to 0.190 | 0.121 (ff_cold) |
| range, nominal (mV) | at least 4.5 | 5.82 | 6.20 | 5.04 | 5.04 (ff_cold) |
| monotonic, nominal (mV) | at least 0.12 | 0.188 | 0.199 | 0.162 | 0.162 (ff_cold) |
| supply (uA) | at most 23 | 21.77 | 21.93 | 21.59 | 21.93 (ss_hot) |
| drift, stretch (mV) | within 0.49 | -0.127 | | | -0.127 |
| powerdown at 27 C, stretch (nA) | at most 10 | 1.37 | 0.29 | 10.74, missed | 10.74, missed |

Every binding row is met after extraction, so no row of this block stands in `signoff/pending`. The fault `trim_msb_open` (a patch to the sizer's output step that puts the 16 MSB units' switches on a net of their own, so that it reaches the netlist, the benches and the layout) is caught by the range row: 2.43 mV at ff_cold against at least 4.5 mV.

The calibration bench was also run on larger sets on the extracted layout of the same views: 360 samples at ff_cold (`signoff sim signoff/trimmed_comparator.toml calibration --corner ff_cold --samples 360 -j 4 --out build/trim34_x360`) and 120 at ss_hot (the same with `--corner ss_hot --samples 120`). Their carry steps lie between 0.123 and 0.193 mV at ff_cold and between 0.180 and 0.221 mV at ss_hot, the major carries' mean and 3 sigma between 0.125 and 0.199 mV and between 0.172 and 0.229 mV, and every residual within 0.172 mV and 0.205 mV.

The untrimmed offsets of the extracted samples of the sign-off run have a mean of -0.34, -0.15 and -0.47 mV and a sigma of 0.58, 0.54 and 0.59 mV at tt, ss_hot and ff_cold. The codes found lie between -4 and +10.

![Untrimmed and trimmed offsets of the 60 calibration samples of the extracted run](figures/trimmed_offsets.png)

The histogram is drawn by `.venv/bin/python tools/trimmed_study.py histogram --run build/signoff_trimmed_new2 --label "extracted layout"` from the `untrimmed_mv` and `residual_mv` that the calibration post script printed for each sample.

The powerdown stretch row is missed in the ff section at 27 C by the same 10.74 nA on the schematic, so the layout adds nothing to it. The power-down bench adds 10 Pohm from every node to ground (`.option rshunt=1e16`, well under a picoampere in all), because without it every stepping of the extracted block's operating point failed at tt and ss, and ngspice's transient fallback printed -4.6 uA (`signoff run signoff/trimmed_comparator.toml -v -j 3 --out build/signoff_trimmed_new` on the views of commit 785a77c built before the shunt was added, a state that was not committed). The shunt moves the schematic's figures by less than 0.001 nA (`signoff sim signoff/trimmed_comparator.toml powerdown --schematic` on the same uncommitted views gave 1.3705, 0.2857 and 10.737 nA, the schematic run above 1.3706, 0.2857 and 10.737 nA).

### The bench's tolerance and the monotonic row

An operating point ends once no node moves by more than reltol of its value between iterations, and the default reltol of 1e-3 allows 0.55 mV on `inp`. With it the servo once stopped 0.18 mV short of a DC sweep's threshold at ff_cold, code -31, and the monotonic row read 0.051 mV against the sweep's 0.243 mV. Every bench therefore sets `.option reltol=1e-5` (5.5 uV on `inp`). `tests/test_trimmed_comparator.py` compares the servo with a DC sweep at tt, codes 0 and +31, and brackets it at ff -40 C, code -31, with two operating points of the open comparator 5 uV either side of the servo's threshold, because every point of a sweep there needed gmin stepping.

## Crossings

The calibration bench was run once, outside CI, on the extracted layout at six crossings with 5 mismatch samples each: `.venv/bin/python tools/trimmed_study.py crossings --out build/trim34_crossings` on the views of commit 785a77c (one `signoff sim` call on two cores). Every crossing meets the residual and both step rows.

| Crossing | Process, temperature, supply | Residual (mV) | Largest step (mV) | Least step (mV) | Codes |
|---|---|---|---|---|---|
| ss_cold | ss, -40 C, 1.8 V | -0.104 to +0.119 | 0.170 | 0.144 | -4 to +4 |
| ff_hot_1v71 | ff, 125 C, 1.71 V | -0.084 to +0.091 | 0.220 | 0.195 | -2 to +4 |
| sf_cold | sf, -40 C, 1.8 V | -0.127 to +0.091 | 0.170 | 0.142 | -2 to +7 |
| sf_hot | sf, 125 C, 1.8 V | -0.187 to +0.173 | 0.213 | 0.188 | -1 to +4 |
| fs_cold | fs, -40 C, 1.8 V | -0.065 to +0.132 | 0.176 | 0.149 | -5 to +3 |
| fs_hot | fs, 125 C, 1.8 V | -0.041 to +0.184 | 0.218 | 0.194 | -5 to +1 |

The step follows 1/gm1, so the hot crossings carry the largest steps and the cold ones the least. The largest, 0.220 mV at ff_hot_1v71, lies 0.003 mV above the sign-off's largest at ss_hot, and the least, 0.142 mV at sf_cold, 0.002 mV under the sign-off's least at ff_cold, with 5 samples against 20. Both keep more than a quarter of their row's limit in hand.

## Cost of the trim

The cost bench (`benches/cost.sp`, which no row judges) holds `inp` at the threshold of codes 0, +-16 and +-31 and measures the stage inside the block into the 2 pF of its own gain and ugf rows, placed on `out`: the open-loop gain and unity-gain frequency from `inp`, and the phase margin of the loop through `inn` (the loop broken at `inn`, which the converter holds). The table below was run with `.venv/bin/python tools/trimmed_study.py cost --out build/trim34_cost` on the schematic of commit 785a77c.

| Corner | Code | Gain (dB) | UGF into 2 pF (MHz) | Phase margin, loop through inn (deg) | Supply at the threshold (uA) |
|---|---|---|---|---|---|
| tt | 0 | 47.06 | 11.57 | 58.20 | 21.49 |
| tt | +16 | 46.97 | 11.54 | 58.62 | 22.02 |
| tt | -16 | 46.97 | 11.66 | 58.09 | 22.02 |
| tt | +31 | 46.88 | 11.50 | 59.03 | 22.53 |
| tt | -31 | 46.88 | 11.72 | 58.03 | 22.53 |
| ss_hot | 0 | 46.17 | 10.35 | 58.35 | 21.99 |
| ss_hot | +16 | 46.09 | 10.31 | 58.78 | 22.53 |
| ss_hot | -16 | 46.08 | 10.41 | 58.34 | 22.54 |
| ss_hot | +31 | 46.01 | 10.23 | 59.25 | 23.06 |
| ss_hot | -31 | 45.99 | 10.44 | 58.45 | 23.06 |
| ff_cold | 0 | 47.54 | 13.71 | 55.23 | 21.03 |
| ff_cold | +16 | 47.46 | 13.67 | 55.66 | 21.56 |
| ff_cold | -16 | 47.44 | 13.83 | 55.05 | 21.57 |
| ff_cold | +31 | 47.37 | 13.61 | 56.11 | 22.06 |
| ff_cold | -31 | 47.35 | 13.91 | 54.94 | 22.07 |

At full code the trim costs the stage at most 0.19 dB of gain (ff_cold), moves its unity-gain frequency by -1.2 % to +1.5 %, changes the phase margin by -0.3 to +0.9 degrees, and adds 1.04 uA (tt), 1.07 uA (ss_hot) and 1.04 uA (ff_cold) of supply, the 31 units. The supply here is taken at the threshold, where the output inverter conducts; the supply row takes it 10 mV either side.

The phase margin of this loop is not the stage's phase-margin row (73.7 degrees at tt): that row's bench loads `out` with a replica stage's inverting gate, as in unity feedback, and here `inn` is driven from a source. The same loop on the stage alone, with no trim and no inverter, gives 58.26 degrees at tt, so the difference lies in the load, not in the trim. `tests/test_trimmed_comparator.py` checks the bench at tt, code 0: the gain against two operating points 10 uV either side of the threshold (within 0.3 dB), the ugf against gm1/(2 pi 2 pF) from the sizer's gm1 (between 0.70 and 1.02 of it), the supply added at full code against 31 predicted units (within 10 %), and the phase margin against that loop on the stage alone (within 1.5 degrees).

### The extracted wiring at ss_hot

The trim adds wiring to `out` and `mir` (56.7 and 56.9 fF against 39.4 and 46.5 fF on the stage alone, in the extraction above) and its steering devices' drains. The runs were `.venv/bin/python tools/trimmed_study.py cost --corners ss_hot` with and without `--extracted` on the views of commit 785a77c.

| Code | UGF, schematic (MHz) | UGF, extracted (MHz) | Phase margin, schematic (deg) | Phase margin, extracted (deg) |
|---|---|---|---|---|
| 0 | 10.35 | 9.91 | 58.35 | 59.91 |
| +16 | 10.31 | 9.87 | 58.78 | 60.17 |
| -16 | 10.41 | 10.04 | 58.34 | 59.94 |
| +31 | 10.23 | 9.82 | 59.25 | 60.61 |
| -31 | 10.44 | 10.10 | 58.45 | 59.80 |

Extraction lowers the unity-gain frequency into 2 pF by 3.3 to 4.3 % at every code, and mid or full code moves it by at most 1.9 % from code 0 on either netlist. The gain (46.0 to 46.2 dB) and the supply do not change with extraction. Inside the block the stage drives only the inverter, not 2 pF, so these figures describe the stage and are judged by no row of this block. They lie under the stage's own 10 MHz ugf row (10.21 MHz on the stage's extracted layout alone), by up to 0.18 MHz at code +31, because `out` carries the inverter, the steering drain and 17 fF more wiring.

## Run times

A clean-clone CI run of commit c918f3d (`CI=true bash .ci/run`, HOME empty, a copy of `shared/` beside the clone, pinned to two cores with `taskset -c 0,1`, nothing else running) took 48 min 14 s and exited 0. This block's sign-off took its spec check 357 s and its fault 90 s, 1.20 times the 371 s of the run of commit 57675af, while the stage's sign-off, which did not change, took 1.49 times as long (322 against 216 s) and pytest 1.32 times (11 min 35 s, 884 tests and one strict xfail). The block is over the plan's 6.5 minutes for it on this machine.
