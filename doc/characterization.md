# Characterisation

`aal characterize` sweeps the kit's `pfet_01v8` and `nfet_01v8` in ngspice 45 and writes gm/ID tables for the sizer, one NumPy archive per device and process corner. With `--mismatch` it also runs Monte Carlo pairs on the kit's mismatch section and fits the Pelgrom coefficients. The figures and numbers of this document come from one run of the full command:

    aal characterize --device pfet_01v8 --device nfet_01v8 --L 0.5,1,2,4 --corners tt,ss,ff --temps -40,27,125 --mismatch 1000 --seed 1 --jobs 2

## Sweeps

Every device and corner is one ngspice process in its own run folder, with `set num_threads=1`, `set ngbehavior=hsa` and `set ng_nomodcheck` in its `.spiceinit`. The process loads the corner's section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` once. The deck holds one single-finger instance per length, all 5 um wide, with source and bulk tied to ground and the gate and drain on two shared sources. It also holds the four fingers of the junction sweeps (see Junctions). Each temperature is set with `option temp` and followed by one nested `dc` sweep. The junction sweeps follow, again one per temperature in the same order, and the run checks that ngspice reports every sweep at its temperature.

| Axis | Values |
|---|---|
| gate voltage | 0 to 1.8 V in 10 mV steps (181 points), negative for the pfet |
| drain voltage | 0 to 1.8 V in 25 mV steps (73 points), negative for the pfet |
| length | `--L`, in um |
| temperature | `--temps`, in C |
| corner | `--corners`, any section of the kit's library except the mismatch sections and `mc` |

The pool of workers is as large as the core count, or `--jobs N`, and it takes one run per device and corner. A progress bar on stderr counts runs done and left. A run fails on any ngspice error line (a line that starts with `Error` or reports a missing model bin, an interrupted or aborted simulation, a singular matrix or a convergence failure), on a non-zero exit status, and on a raw file whose points are off the grid or not finite. Finished archives are kept in a staging folder inside the output folder and are moved into place only when every run of the command has succeeded, each sidecar after its archive. A failed command therefore writes no table, and the decks and ngspice logs stay in `runs/` of the output folder.

The drain current is measured through a 0 V source in series with each drain, so it is the current of the drain terminal. It contains the leakage of the drain junction, which at the kit's default junction area of zero is the model's minimum junction conductance of 1 pS. This leakage sets a floor of about 1e-12 A, below which gm/ID falls again.

The model reports `cgg`, `cgd` and `cdd` without the overlap capacitances `cgso` and `cgdo`, and the tables add them. A scratch AC run at 1 MHz of one `nfet_01v8` finger at L 1 um (VGS 1.2 V, VDS 0.9 V) gave a gate-drain capacitance within 0.4 % and a gate capacitance within 0.7 % of these sums. No table contains junction capacitance, because it depends on the drain and source areas of the layout.

The drain's response to the gate is not the gate's response to the drain. `cdg` is the change of drain charge with gate voltage, and in saturation it carries about 0.38 of the intrinsic gate-source capacitance (the kit's charge partition), while `cgd` is nearly zero. An operating point of the sized stage at tt (`ngspice -b` on `build/ota5t/ota5t.spice` as a unity-gain buffer, `show` of one pair finger) gave `cdg` of -3.54 fF against `cgd` of -0.002 fF per 5 um finger, which makes 0.71 pF over 200 fingers against a gm of 178 uS. The table sizer needs `cdg_w` for the phase of the pair's and the mirror's transconductance.

## Tables

Each run writes `<device>_<corner>.npz` to `build/tables/` (or `--out DIR`). Every array has the shape (temperature, length, gate voltage, drain voltage), and the axes are stored beside them as `temperatures`, `lengths`, `vgs` and `vds`. Voltages are magnitudes, so they read as VSG and VSD for the pfet. W is the drawn finger width of 5 um.

| Array | Quantity | Unit |
|---|---|---|
| `id` | drain terminal current as simulated, negative for the pfet | A |
| `gm`, `gds` | transconductance and output conductance of the model | S |
| `cgg`, `cgd`, `cdd`, `cdg` | intrinsic capacitances as the model reports them | F |
| `cgso`, `cgdo` | overlap capacitances | F |
| `vth` | threshold voltage of the model | V |
| `id_w` | \|ID\|/W | A/um |
| `gm_id` | gm/\|ID\|, not a number where ID is zero | 1/V |
| `gm_gds` | gm/gds | |
| `ft` | gm/(2 pi (cgg + cgso + cgdo)) | Hz |
| `cgg_w` | (cgg + cgso + cgdo)/W | F/um |
| `cgd_w` | (cgdo - cgd)/W | F/um |
| `cdg_w` | (cgdo - cdg)/W | F/um |
| `cdd_w` | (cdd + cgdo)/W | F/um |

The JSON sidecar `<device>_<corner>.json` holds the device, corner and polarity, the grid, the lengths and temperatures, the array shape, the ngspice version, the SHA-256 of the model library and of the library together with every file its corner section includes, the SHA-256 of the archive and the command line.

## Lookup

`aal.tables.load(folder, device, corner)` returns a table after three checks. The archive must match the digest in its sidecar, the model digests must match the kit under `$PDK_ROOT` now, and the grid must be the one above. A table that fails a check is refused with an error that names the check.

`Table.value(quantity, length, temperature, vgs, vds)` interpolates bilinearly in gate and drain voltage, and in the logarithm for `id_w`. The length and temperature must be characterised values, and a bias outside the sweep is refused. gm/ID has two roots for a wanted value below its peak, one on the leakage branch and one in weak to moderate inversion. `Table.vgs_at_gm_id` and `Table.at_gm_id` search only above the peak, towards more current. A wanted gm/ID above the peak fails with the peak and its gate voltage in the message, for example gm/ID 30 for the pfet at tt, L 1 um, 27 C and VSD 0.9 V, where the peak is 28.516 at VSG 0.57 V.

| Device at tt, 27 C, \|VDS\| 0.9 V | L 0.5 um | L 1 um | L 2 um | L 4 um |
|---|---|---|---|---|
| pfet_01v8 peak gm/ID (1/V) | 29.04 | 28.52 | 28.81 | 27.57 |
| nfet_01v8 peak gm/ID (1/V) | 26.77 | 27.12 | 26.50 | 26.71 |

## The pfet plateau

Between 0.014 and 0.057 uA/um the gm/ID of `pfet_01v8` at L 1 um stays within 17.2 to 17.7, so a wanted value just above the plateau costs much width for little transconductance. The table below is read with `Table.value` at tt, 27 C and VSD 0.9 V.

| VSG (V) | 0.86 | 0.88 | 0.90 | 0.92 | 0.94 | 0.96 |
|---|---|---|---|---|---|---|
| gm/ID (1/V) | 18.03 | 17.71 | 17.51 | 17.39 | 17.29 | 17.18 |
| ID/W (uA/um) | 0.0098 | 0.0140 | 0.0200 | 0.0283 | 0.0401 | 0.0565 |

For one side of the input pair at 10 uA, gm/ID 18 lies at VSG 0.862 V and 0.01016 uA/um and needs 985 um (197 fingers of 5 um). gm/ID 17.5 lies at VSG 0.902 V and 0.02054 uA/um and needs 487 um (98 fingers). The step from 17.5 to 18 thus doubles the width, and with it the gate capacitance of the pair, for 2.9 % more gm (180 uS against 175 uS). The lower root of gm/ID 18 lies at VSG 0.44 V and 3.9e-13 A/um, on the leakage branch.

## Junctions

The gm/ID tables hold no junction capacitance, because the sweeps leave ad, as, pd and ps at zero and the model reports the junction as `capbd` apart from `cdd`. Every run of `aal characterize` therefore also sweeps the drain junction, in the deck and ngspice process of each device and corner, and writes the drain-junction figures to `junctions.json` beside the tables. The deck holds four more fingers of 5 um (`xj1` to `xj4`) on a drain node of their own (`dj`), with gate, source and bulk at ground, drawn at L 1 um when `--L` contains 1 and otherwise at the first length of `--L`. The junction does not depend on L (see the check below). The junction fingers stay at 0 V during the gate and drain sweeps. After these, `delete all` clears the save list of the sweeps. Then each temperature is set with `option temp` again, `dj` is swept from 0 to 1.8 V of reverse bias in 0.1 V steps, and the model's `capbd` is saved at every point.

| Finger | ad, as (um2) | pd, ps (um) |
|---|---|---|
| without geometry, as in the tables | not given | not given |
| shared strip of the netlist | 0.725 | 5.29 |
| end strip of the netlist | 1.45 | 10.58 |
| end strip with twice the area | 2.9 | 10.58 |

The kit's model runs BSIM4 in perimeter mode 1, so pd includes the edge along the gate, and the model takes the width back out of it. The sidewall beyond the gate edge (pd - w) carries `cjswd`, and the gate edge carries `cjswgd` per um of width whether pd is given or not. The three drawn fingers give three figures, the capacitance per um2 of ad, per um of pd beyond the gate edge, and per um of gate edge. The finger without geometry must then hold the gate edge alone, within 1e-4 at every reverse bias above 0 V, or the command fails and writes no table. For a pd below the width the model keeps the negative sidewall pd - w. Under reverse bias it drops that term, but at exactly 0 V it adds (pd - w) `cjswd`, so the finger without geometry reads less than its gate edge there, and that point is not compared. The netlist never writes a pd below w, and the lookup refuses one.

The tables hold neither part, so the junction that a finger of the netlist adds to them is the whole `capbd`, which is ad times the area figure, plus pd - w times the perimeter figure, plus w times the gate-edge figure. The figures below come from `junctions.json` of the run `aal characterize --device pfet_01v8 --device nfet_01v8 --L 0.5,1,2,4 --corners tt,ss,ff --temps -40,27,125 --out /tmp/jtables --jobs 2`, read with `load_junctions`. The last column is the whole junction of one 5 um finger with a shared drain strip.

| Device at tt, 27 C | Reverse bias (V) | Per area (fF/um2) | Per um of pd beyond the gate edge (fF/um) | Per um of gate edge (fF/um) | 5 um shared strip (fF) |
|---|---|---|---|---|---|
| pfet_01v8 | 0 | 0.7380 | 0.0992 | 0.2401 | 1.764 |
| pfet_01v8 | 0.5 | 0.6078 | 0.0851 | 0.1819 | 1.375 |
| pfet_01v8 | 1 | 0.5371 | 0.0770 | 0.1470 | 1.146 |
| nfet_01v8 | 0 | 1.3468 | 0.0367 | 0.2382 | 2.178 |
| nfet_01v8 | 0.5 | 1.0712 | 0.0367 | 0.1701 | 1.638 |
| nfet_01v8 | 1 | 0.9222 | 0.0367 | 0.1343 | 1.351 |

The difference between a finger with and without ad, as, pd and ps leaves out the gate edge. At 0.5 V that is 0.91 fF of the 1.37 fF of a 5 um shared strip for the pfet, and 0.85 fF of 1.64 fF for the nfet.

The figures are read from `capbd`, which ngspice reports at every point of a `dc` sweep. The deck `tests/cases/characterize/pfet_junction_ac.sp` measures the drain capacitance of single pfet fingers with an AC run at 1 MHz, at tt, 27 C and 0.5 V of reverse bias, and `test_junction_term_matches_a_separate_ac_run` compares it with the lookup within 2 %. Run with ngspice 45 against the tables of the run above, it gave the values below, which agree within 2e-6. The whole junction is the AC capacitance less `cdd_w` times W from the table, at VGS 0 and VDS 0.5 V. The same deck gives the same `capbd` at L 1 and 4 um to seven digits.

| pfet_01v8 at tt, 27 C, 0.5 V | AC run (fF) | Lookup (fF) |
|---|---|---|
| 5 um shared strip, with less without | 0.4653 | 0.4653 |
| 8.4 um shared strip, with less without | 0.7649 | 0.7649 |
| 5 um shared strip, whole | 1.3748 | 1.3748 |
| 5 um end strip, whole | 2.2656 | 2.2656 |

`junctions.json` holds the ngspice version, the command line, the model digests of every corner (the `models` block of the table sidecars), the finger and its four geometries, the axes `reverse_v` and `temperatures_c`, and for every device and corner the arrays `area_f_per_um2`, `perimeter_f_per_um` and `gate_edge_f_per_um` over (temperature, reverse bias). It is kept in the staging folder and moved into place after the tables, only when every run has succeeded.

`aal.tables.load_junctions(folder, device, corner)` returns the figures of one device and corner after checking the model digests of that corner against the kit. A missing, garbled or stale file is refused with a message that names the file and the `aal characterize` command to run. `capacitance(temperature, reverse_v, area_um2, perimeter_um, width_um)` returns the whole drain junction of one finger in F from ad, pd and w as the netlist writes them, interpolated linearly in the reverse bias. The temperature must be a characterised one, the reverse bias must lie within 0 to 1.8 V, and pd must not be less than w. `figure(name, temperature, reverse_v)` returns one of the three figures.

## Mismatch

`--mismatch SAMPLES` adds Monte Carlo runs on the `tt_mm` section. For every device and length there are SAMPLES pairs of single 5 um instances, biased together at \|VGS\| = \|VDS\| = 1.8 V. The kit draws its mismatch once per instance, so every device is its own instance and `m=` is never used. A deck holds at most 250 pairs, because one instance of the kit's transistor costs ngspice about 0.8 MB. Every deck sets `.option seed=N`, with N counting up from `--seed` deck by deck, and two runs of one deck with one seed give the same draw.

AVT is fitted from the threshold difference that the model reports within each pair, with the convention sigma(dVth) = sqrt(2) AVT / sqrt(W L) per device. The coefficient of each area is sigma(dVth) sqrt(W L) / sqrt(2), and AVT is their mean. Abeta is fitted from the relative difference of the drain currents. The part that the threshold difference explains is removed by a linear fit over the pairs of each area, and the remainder gives Abeta with the same convention.

The fit is compared with the kit. `sw_mm_vth0` is read from `models_global.spice` of the kit at run time, and the threshold sigma that the kit applies at each size is evaluated from the `delvto` expression of the device in `models_fet.spice`. For `pfet_01v8` that sigma is `sw_mm_vth0` / sqrt(W L). For `nfet_01v8` the kit multiplies its draw by a factor of the drawn size, 1.16 at 5/0.5 um and 1.02 at 5/4 um. The fitted AVT must lie within 3 standard errors of the kit's mean over the same areas. The relative standard error is 1/sqrt(2 (N - 1)) for N pairs, with N - 1 summed over the areas. Otherwise the command fails and writes no `mismatch.json`. With 1000 pairs at each of four areas the bound is 3.4 %.

| Device | fitted AVT (mV um) | kit `sw_mm_vth0` (mV um) | kit at these areas (mV um) | difference | bound | fitted Abeta (% um) |
|---|---|---|---|---|---|---|
| pfet_01v8 | 5.977 | 5.856 | 5.856 | +2.1 % | 3.4 % | 0.0033 |
| nfet_01v8 | 3.676 | 3.356 | 3.615 | +1.7 % | 3.4 % | 0.0007 |

The kit's `pfet_01v8` and `nfet_01v8` draw mismatch in `delvto` alone, so the current mismatch of these devices comes from the threshold. The fitted Abeta is the small remainder of the linear fit and is far below the 1 % um of the lesson's constants. `build/tables/mismatch.json` holds both fits, the kit's figures, the bound, the seeds and the coefficients of every area.

![Threshold sigma against 1/sqrt(W L)](figures/mismatch_fit.png)

## Figures

The figures below are generated by `aal plot --out doc/figures` from the tables of the run above, and running it again replaces them. Each panel shows the upper branch of gm/ID, from its peak towards more current, at tt, 27 C and \|VDS\| 0.9 V for every length. Where the gm/gds curves of the pfet cross the gm/ID plateau they show a step, which the next section explains.

![pfet_01v8 at tt and 27 C](figures/pfet_01v8_tt_27c.png)

![nfet_01v8 at tt and 27 C](figures/nfet_01v8_tt_27c.png)

## The step in the pfet gm/gds

The step is drawn by the gm/ID axis, not by the model's gds. Along VSG, gm/gds of `pfet_01v8` has a shallow minimum near 0.88 V and a maximum near 1.0 V, and between the two lies the gm/ID plateau, where gm/ID changes by about one unit. The rise of gm/gds over this stretch therefore stands almost vertical in the figure. From L 1.5 um upwards gm/ID also turns back inside the plateau, and the curve folds over itself. Neither gds nor gm/gds has a step along VSG, and gds has none along VSD.

The figures of this section were printed by

    .venv/bin/python tools/pfet_gds_step_study.py

which makes four ngspice runs of single fingers at tt and 27 C, each in its own folder with the `.spiceinit` of the sweeps. The run `gate` sweeps VSG from 0.5 to 1.3 V in 1 mV steps at VSD 0.85 and 0.9 V for 13 shapes. The runs `drain` and `drain_tight` sweep VSD from 0.8 to 0.9 V in 1 mV steps at W 5 um and L 1 um, and `variants` sweeps copies of one bin of the kit's model with single parameters changed. The table gives the minimum and the maximum of gm/gds along VSG above the gm/ID peak, at VSD 0.9 V.

| W (um) | L (um) | Bin | VSG (V) | gm/ID (1/V) | gm/gds | Rise | gm/ID turns back |
|---|---|---|---|---|---|---|---|
| 5 | 0.5 | `pshort_model.13` | 0.846 to 0.939 | 17.45 to 17.07 | 139.4 to 141.3 | 1.4 % | no |
| 5 | 0.75 | `pshort_model.13` | 0.873 to 0.982 | 17.58 to 16.82 | 333.3 to 346.2 | 3.9 % | no |
| 5 | 1 | `pshort_model.12` | 0.880 to 1.006 | 17.71 to 16.55 | 500.6 to 536.9 | 7.3 % | no |
| 5 | 1.5 | `pshort_model.12` | 0.872 to 1.026 | 17.70 to 16.67 | 564.2 to 640.8 | 13.6 % | from 17.463 at 0.927 V to 17.466 at 0.944 V |
| 5 | 2 | `pshort_model.11` | 0.867 to 1.039 | 17.73 to 16.64 | 615.6 to 729.0 | 18.4 % | from 17.531 at 0.910 V to 17.607 at 0.963 V |
| 5 | 4 | `pshort_model.10` | 0.879 to 1.030 | 17.39 to 16.76 | 1928.9 to 2156.7 | 11.8 % | from 17.233 at 0.919 V to 17.295 at 0.968 V |
| 4 | 1 | `pshort_model.20` | 0.863 to 0.998 | 17.63 to 16.75 | 465.4 to 504.9 | 8.5 % | no |
| 10 | 1 | `pshort_model.4` | 0.889 to 1.010 | 17.72 to 16.79 | 441.3 to 469.3 | 6.3 % | no |

For every width and length the step lies between VSG 0.84 and 1.04 V and between gm/ID 16.5 and 17.8, and its height grows with L up to 2 um. At VSD 0.85 V the turning points move by 3 mV at most.

The sweep does not make the step, for these reasons:

- At the 81 bias points per length and drain voltage that the run `gate` shares with the tables, gds of the tables equals that of the run within a relative 5e-13. The figure draws the table column at VSD 0.9 V, a grid point, so nothing is interpolated in drain voltage.
- On the 1 mV grid of VSG the largest second difference of ln(gds) is 5.6e-5 to 6.3e-5 for every shape, which is the curvature of a smooth curve. A step of 0.01 % would add 1e-4. Along VSD, from 0.8 to 0.9 V at VSG 0.8 to 1.0 V, it is 1.7e-6.
- At the pair's bias a central difference over 1 mV either side in VSD differs from the model's gds by -0.005 % for the model's drain current and by +0.05 % for the current through the 0 V ammeter. The latter is the drain junction's 1 pS, 0.055 % of gds. From VSG 0.8 to 1.0 V the model's drain current gives 0.052 % at most.
- The run `drain_tight`, with `reltol=1e-6` and `abstol=1e-16`, prints the same figures as `drain`, so the solver's tolerances play no part.

The model's bins do not make it either. A bin is chosen by the drawn W and L alone, so a finger keeps its bin over a bias sweep, and the step appears in each of the six bins above. The kit's `pfet_01v8` has 48 bins, with edges in L at 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 and 20.2 um and in W at 0.42, 0.55, 1, 3, 5, 7 and 1010 um. A bin holds its lower edges, so each characterised length and the 5 um finger lie on an edge and take the bin above it, as ngspice reports for the run `gate` (`pshort_model.12` for L 1 to 2 um and W 5 to 7 um). At the pair's bias, gds at L 1 um lies 0.0012 % off the straight line through L 0.998 and 0.999 um of `pshort_model.13`, where gds changes by 0.26 % per nm of L. Across the W edge at 5 um the difference is below a relative 1e-7. The bins therefore join without a jump.

The source is the model's gm/ID plateau. In BSIM4 the drain current follows the effective overdrive Vgsteff, a smoothing function that joins the exponential of weak inversion to the linear overdrive of strong inversion. Two terms of that function turn over, one near the threshold and one at a gate voltage set by `voff` and by m* = 0.5 + atan(`minv`)/pi. The `voff` of this bin with its length and width terms is -0.2304 V at the drawn W 5 um and L 1 um, against the BSIM4 default of -0.08 V, and `minv` is 0. The second term therefore turns over well below the threshold, and between the two the current grows at a reduced, nearly constant slope, which is the plateau. The run `variants` changes these parameters in a copy of `pshort_model.12`, whose drain current matches the kit's within a relative 4.3e-6 above VSG 0.7 V. The table is for W 5 um, L 1 um and VSD 0.9 V.

| Model | gm/ID at VSG 0.8 V | 0.86 V | 0.9 V | 0.95 V | 1.0 V | gm/gds at its turning points |
|---|---|---|---|---|---|---|
| kit | 19.88 | 18.03 | 17.51 | 17.24 | 16.67 | 500.6 at 0.880 V, 536.9 at 1.006 V |
| copy, `voff` -0.08 V, its length and width terms 0 | 29.45 | 28.78 | 28.03 | 26.88 | 25.65 | 724.8 at 0.963 V, 736.1 at 1.030 V |
| copy, `minv` 3 | 27.04 | 27.11 | 27.21 | 27.46 | 26.98 | 784.0 at 1.010 V (a maximum only) |
| copy, `ua`, `ub`, `uc` and their length and width terms 0 | 19.88 | 18.04 | 17.52 | 17.26 | 16.71 | 505.2 at 0.880 V, 543.8 at 1.008 V |

With `voff` at -0.08 V or with `minv` 3 the plateau is gone, and gm/ID stays above 26.8 from VSG 0.8 to 0.95 V. The step then gives way to a rise of 1.6 % between gm/ID 26.6 and 24.6, or to none. The mobility terms leave the plateau where it is.

The input pair (VSG 0.86 V, VSD 0.85 V, L 1 um, tt, 27 C) lies 22 mV below the low end of the step, which the run `gate` places at VSG 0.882 V for VSD 0.85 V. Because gds has no step, the effect of the step on gds at this bias is below the 0.01 % that these runs resolve. The tables and the run agree on gds of 1.8165 nS per 5 um finger, and `Table.value` reads gm/gds 487.0 there. The sweep's largest contribution is the interpolation on the 10 mV grid. At gm/ID 18 the tables place the pair at VSG 0.8619 V, where `Table.value` gives gds 1.8817 nS against 1.8775 nS in the run, 0.22 % more, because gds grows exponentially with VSG there and the tables interpolate it linearly.

From L 1.5 um upwards a wanted gm/ID inside the fold has three gate voltages. In the tables, gm/ID of L 2 um at VSD 0.9 V is 17.57 within 0.01 at VSG 0.89, 0.94 and 0.98 V, where `Table.value` reads gm/gds 620, 653 and 693. `Table.vgs_at_gm_id` returns the first of these, the one nearest the peak. At L 0.5, 0.75 and 1 um gm/ID falls through the plateau without turning back and has one gate voltage for each value.

## Run time

`tools/benchmark_characterize.py` runs the full command without and then with `--mismatch 1000`. For each run it prints the wall time and the CPU time, which is the user and system time of `aal` and all its ngspice processes. It also prints the bias points per second of the sweeps and the largest resident memory of a single process. With `--reference FOLDER` it compares every table file that it wrote with the file of the same name in FOLDER and prints the largest relative difference per file. The table below comes from the run below, made on the tree of commit cd9be44. The machine has 8 cores shared with other work, and the run was given 2 of them.

    taskset -c 4,5 .venv/bin/python tools/benchmark_characterize.py --out /tmp/tables_after --reference /tmp/tables_before

| Step | Wall time | CPU time | Notes |
|---|---|---|---|
| sweeps and junctions, 6 runs | 23.5 s | 46.9 s | 951336 bias points, 40433 points/s |
| mismatch, 32 decks of 250 pairs | 76.7 s | 150.8 s | the whole command less the sweeps |
| whole command | 100.3 s | 197.7 s | largest process 434 MB |

A second run gave 44.3 s CPU for the sweeps and junctions. Before the change, at commit cbf911a, each junction was a second ngspice process per device and corner. The same benchmark, run against the package of that commit, gave 59.7 s and 59.1 s CPU for the sweeps and junctions, and 31.4 s and 29.9 s wall. The model load takes nearly all the time of a junction deck, which is why merging the decks saves CPU time. In a separate measurement, the decks left in `runs/` by these benchmarks were run again with `ngspice -b`, one after another on one core. The six former sweep decks took 34.6 s CPU, the six former junction decks 23.4 s, and the six merged decks 41.2 s. Merging thus saves 3.9 s per device and corner, and the four junction fingers cost 1.1 s of it back, because they are evaluated at every point of the gate and drain sweeps although they stay at 0 V.

`/tmp/tables_before` was a copy of `build/tables` as written by `make tables` at commit cbf911a, and the benchmark of cbf911a reproduces it bit for bit. Against it, `junctions.json` and `mismatch.json` of the merged decks are the same bit for bit, and so are the sidecars apart from `archive_sha256`. The archives differ in the last digits, because the junction fingers enlarge the circuit matrix of the gate and drain sweeps and change the rounding of the solver. The largest relative difference is 1 in `id` of every archive. It lies at VDS = 0, where the drain current is a numerical zero below 4e-19 A. Over the rest of the grid, `id`, `id_w` and `gm_id` agree within a relative 2.2e-7 and every other array within 5.3e-10.

The archives take about 18 MB each, 109 MB for the full command.

## Errors

Every error ends the command with exit status 2 and a message on stderr that names the cause. The request is checked before any run starts.

| Cause | Example message |
|---|---|
| unknown device | `--device: unknown device 'nokit_01v8' (known: pfet_01v8, nfet_01v8)` |
| unknown corner | `--corners: unknown corner 'nokit' (the kit's corners: tt, sf, ff, ss, fs, ll, hh, hl, lh)` |
| malformed list | `--L '1,x': 'x' is not a number`, `--temps '27,27': 27 is given twice` |
| `PDK_ROOT` not set | `PDK_ROOT is not set, so the kit's model library can't be found` |
| ngspice error line | `.../runs/pfet_01v8_tt/pfet_01v8_tt.sp: ngspice error: ... could not find a valid modelname ...` |
| too few mismatch samples | `--mismatch 2: at least 3 samples are needed for a sigma` |
| fit outside the bound | `pfet_01v8: fitted AVT ... lies ... from the kit's ..., beyond the sampling bound ...` |
| junction figures that disagree | `.../runs/pfet_01v8_tt/pfet_01v8_tt.sp: the finger without ad, as, pd and ps holds ... F at ... V reverse, and the gate edge of the drawn fingers gives ... F (... apart)` |
