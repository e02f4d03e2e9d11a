# Crossing study of ota5t

The ota5t stage is signed off at tt (27 C), ss_hot (ss, 125 C) and ff_cold (ff, -40 C), all at 1.8 V. This study runs the shortest bench of every binding row once more, outside CI, at the process, temperature, supply and input common-mode crossings that the specification's ranges allow, on the netlist that `signoff sim` extracts from the layout, with the benches and seeds of sign-off.

The stage studied is this tree's signed stage, copied from `build/` while the tree stood at commit 813a40c (with uncommitted changes). Its pair has 200 fingers of 5/1 um a side, the load 2 fingers of 4.3/4 um per side, and the input common mode is 0.55 V. The study simulates a copy of that stage in `build/crossings/stage/` (layout SHA-256 beginning 471798e24b4f, netlist 89cd8595e6bc), so that a rebuild of `build/` during the study cannot change its inputs. Every figure below was made by `.venv/bin/python tools/crossings.py --copy-stage`, through the `signoff sim` call named with its table (the calls are listed under Runs). The same script can be rerun on a later stage, because `--copy-stage` first copies the stage that `build/` then holds. This document is written by `tools/crossings.py`.

## Results

All 12 process, temperature and low-supply crossings meet every binding row. The rows closest to their limits are gain at fs_hot (45.78 dB, 0.78 dB or 1.7 % inside the limit) and ugf at sf_hot (10.23 MHz, 0.23 MHz or 2.3 % inside the limit).

| Row | Limit | Case with the least margin | Figure | Margin |
|---|---|---|---|---|
| gain | >= 45 dB | fs_hot | 45.78 dB | 0.78 dB (1.7 %) |
| ugf | >= 10 MHz | sf_hot | 10.23 MHz | 0.23 MHz (2.3 %) |
| supply | <= 22 uA | tt_hot | 20.85 uA | 1.15 uA (5.2 %) |
| phase_margin | >= 60 deg | fs_cold | 72.7 deg | 12.7 deg (21.1 %) |
| offset | within -4 to 4 mV | fs_cold | -0.48 / 2.30 mV | 1.70 mV (42.5 %) |
| startup | <= 2 us | sf_cold | 0.85 us | 1.15 us (57.6 %) |

At tt, ss_hot and ff_cold every binding row holds for an input common mode from 0.50 to 0.70 V. This is the range the datasheet quotes. The low edge is set at ss_hot, where gain (44.40 dB) misses at 0.45 V, so the edge lies between 0.45 and 0.50 V (0.480 V by straight-line interpolation of the gain margin). No row fails at 0.70 V, the high end of the sweep, where the least margin is ugf at ss_hot (10.24 MHz, 0.24 MHz or 2.4 % inside the limit), so the high edge lies beyond it. The benches hold the output at the input common mode (by unity feedback, or by the choke of the ac bench), so the range applies to an output at the same voltage as the inputs.

The common-mode steps outside that range miss these rows:

| Case | Row | Figure | Limit | Short by |
|---|---|---|---|---|
| tt 0.40 V | gain | 44.96 dB | >= 45 | 0.04 dB (0.1 %) |
| ss_hot 0.40 V | gain | 42.81 dB | >= 45 | 2.19 dB (4.9 %) |
| ss_hot 0.45 V | gain | 44.40 dB | >= 45 | 0.60 dB (1.3 %) |

## Cases and rows

| Group | Cases | Supply (V) | Input common mode (V) | Offset |
|---|---|---|---|---|
| Signed corners | tt, ss_hot, ff_cold | 1.8 | 0.55 | 20 mismatch samples |
| Process and temperature | ss_cold (ss -40 C), ff_hot (ff 125 C), sf_cold (sf -40 C), sf_room (sf 27 C), sf_hot (sf 125 C), fs_cold (fs -40 C), fs_room (fs 27 C), fs_hot (fs 125 C), tt_cold (tt -40 C), tt_hot (tt 125 C) | 1.8 | 0.55 | 20 mismatch samples |
| Low supply | ff_hot, ss_cold | 1.71 | 0.55 | 20 mismatch samples |
| Input common mode | tt, ss_hot, ff_cold | 1.8 | 0.40 to 0.70 in 50 mV steps | one run without mismatch |

The binding rows and their limits are read from the locked limits of the stage, and the study's own configuration (`build/crossings/ota5t_crossings.toml`, written by the script) includes them, adds the crossing corners, and points the cell and the benches at the copied stage. Each row is judged on one figure of its bench:

| Row | Bench and figure | Limit |
|---|---|---|
| gain | `ac.gain_db` | >= 45 dB |
| ugf | `ac.ugf_mhz` | >= 10 MHz |
| offset | `offset.vos_mv` | within -4 to 4 mV |
| phase_margin | `loop.pm_deg` | >= 60 deg |
| supply | `supply.idd_ua` | <= 22 uA |
| startup | `startup.settle_us` | <= 2 us |

The offset row is judged on the mean minus and plus 3 sigma of 20 mismatch samples at each case, with the sign-off's fixed seeds. 20 samples estimate a sigma to about 16 % (one standard error). In the common-mode sweep the offset bench runs once without mismatch at each step and gives the systematic offset. The offset row is then judged on that systematic offset plus and minus 3 times the sigma of the 20 samples of the same corner at 0.55 V. This takes the mismatch sigma as independent of the common mode, which holds as long as the tail current, and so the pair's and the load's gm/ID, stays put.

The benches hold the input at a fixed common mode, so the script writes copies of the ac, loop, supply, startup and offset benches into `build/crossings/decks/`, in which the input source takes the parameter `vcm`, and sweeps it with `--at vcm=...`. The templates are unchanged. At 0.55 V these copies must give the signed corners' figures of the stage's own benches within 1e-4, and they did (the script stops otherwise).

## Signed corners

From `signoff sim build/crossings/ota5t_crossings.toml ac loop supply startup --corner tt,ss_hot,ff_cold -j 2 --out build/crossings/runs/signed`, and the offset column from one `signoff sim ... offset --corner CASE --samples 20` call for each case (listed under Runs).

| Case | Gain (dB) >= 45 | UGF (MHz) >= 10 | Offset -/+ 3 sigma (mV) within -4 to 4 | PM (deg) >= 60 | Supply (uA) <= 22 | Start-up (us) <= 2 | Result |
|---|---|---|---|---|---|---|---|
| tt | 46.85 | 11.39 | -0.63 / 2.11 | 73.7 | 20.72 | 0.72 | meets every row |
| ss_hot | 46.07 | 10.21 | -0.49 / 2.01 | 73.2 | 20.85 | 0.69 | meets every row |
| ff_cold | 47.32 | 13.47 | -0.68 / 2.13 | 72.9 | 20.54 | 0.78 | meets every row |

## Process and temperature crossings

From `signoff sim build/crossings/ota5t_crossings.toml ac loop supply startup --corner ss_cold,ff_hot,sf_cold,sf_room,sf_hot,fs_cold,fs_room,fs_hot,tt_cold,tt_hot -j 2 --out build/crossings/runs/process`, and the offset column from one `signoff sim ... offset --corner CASE --samples 20` call for each case (listed under Runs).

| Case | Gain (dB) >= 45 | UGF (MHz) >= 10 | Offset -/+ 3 sigma (mV) within -4 to 4 | PM (deg) >= 60 | Supply (uA) <= 22 | Start-up (us) <= 2 | Result |
|---|---|---|---|---|---|---|---|
| ss_cold | 47.57 | 13.18 | -0.55 / 2.23 | 72.9 | 20.46 | 0.81 | meets every row |
| ff_hot | 45.89 | 10.41 | -0.65 / 1.87 | 73.5 | 20.84 | 0.67 | meets every row |
| sf_cold | 47.53 | 13.04 | -0.75 / 2.06 | 73.3 | 20.31 | 0.85 | meets every row |
| sf_room | 46.95 | 11.26 | -0.77 / 1.98 | 73.8 | 20.67 | 0.76 | meets every row |
| sf_hot | 46.17 | 10.23 | -0.72 / 1.78 | 73.4 | 20.83 | 0.72 | meets every row |
| fs_cold | 47.42 | 13.55 | -0.48 / 2.30 | 72.7 | 20.61 | 0.75 | meets every row |
| fs_room | 46.73 | 11.54 | -0.48 / 2.25 | 73.7 | 20.76 | 0.67 | meets every row |
| fs_hot | 45.78 | 10.35 | -0.41 / 2.11 | 73.4 | 20.72 | 0.65 | meets every row |
| tt_cold | 47.48 | 13.32 | -0.61 / 2.18 | 72.9 | 20.50 | 0.80 | meets every row |
| tt_hot | 45.98 | 10.32 | -0.57 / 1.94 | 73.4 | 20.85 | 0.68 | meets every row |

## Low supply

From `signoff sim build/crossings/ota5t_crossings.toml ac loop supply startup --corner ff_hot,ss_cold --at vdd=1.71 -j 2 --out build/crossings/runs/low_supply`, and the offset column from one `signoff sim ... offset --corner CASE --samples 20` call for each case with `--at vdd=1.71` (listed under Runs).

| Case | Gain (dB) >= 45 | UGF (MHz) >= 10 | Offset -/+ 3 sigma (mV) within -4 to 4 | PM (deg) >= 60 | Supply (uA) <= 22 | Start-up (us) <= 2 | Result |
|---|---|---|---|---|---|---|---|
| ff_hot 1.71 V | 45.89 | 10.39 | -0.66 / 1.86 | 73.5 | 20.78 | 0.67 | meets every row |
| ss_cold 1.71 V | 47.49 | 12.38 | -0.59 / 2.24 | 74.8 | 19.45 | 0.83 | meets every row |

## Input common mode

From `signoff sim build/crossings/ota5t_crossings.toml ac_cm loop_cm supply_cm startup_cm offset_cm --corner tt,ss_hot,ff_cold --at vcm=0.4,0.45,0.5,0.55,0.6,0.65,0.7 --samples 0 -j 2 --out build/crossings/runs/common_mode`. The offset column is the systematic offset -/+ 3 sigma as described above, and the column after the start-up the systematic offset alone.

| Case | Gain (dB) >= 45 | UGF (MHz) >= 10 | Offset -/+ 3 sigma (mV) within -4 to 4 | PM (deg) >= 60 | Supply (uA) <= 22 | Start-up (us) <= 2 | Systematic offset (mV) | Result |
|---|---|---|---|---|---|---|---|---|
| tt 0.40 V | 44.96 | 11.35 | 0.26 / 3.00 | 73.7 | 20.82 | 0.69 | 1.63 | misses gain by 0.04 dB (0.1 %) |
| tt 0.45 V | 45.85 | 11.38 | -0.04 / 2.70 | 73.7 | 20.79 | 0.69 | 1.33 | meets every row |
| tt 0.50 V | 46.44 | 11.39 | -0.31 / 2.43 | 73.7 | 20.76 | 0.70 | 1.06 | meets every row |
| tt 0.55 V | 46.85 | 11.39 | -0.56 / 2.18 | 73.7 | 20.72 | 0.72 | 0.81 | meets every row |
| tt 0.60 V | 47.15 | 11.39 | -0.79 / 1.94 | 73.8 | 20.67 | 0.73 | 0.58 | meets every row |
| tt 0.65 V | 47.37 | 11.36 | -1.02 / 1.72 | 73.9 | 20.59 | 0.74 | 0.35 | meets every row |
| tt 0.70 V | 47.54 | 11.28 | -1.24 / 1.50 | 74.2 | 20.44 | 0.76 | 0.13 | meets every row |
| ss_hot 0.40 V | 42.81 | 10.09 | 0.61 / 3.10 | 73.4 | 20.91 | 0.67 | 1.85 | misses gain by 2.19 dB (4.9 %) |
| ss_hot 0.45 V | 44.40 | 10.14 | 0.21 / 2.70 | 73.3 | 20.89 | 0.67 | 1.46 | misses gain by 0.60 dB (1.3 %) |
| ss_hot 0.50 V | 45.40 | 10.18 | -0.13 / 2.37 | 73.3 | 20.88 | 0.68 | 1.12 | meets every row |
| ss_hot 0.55 V | 46.07 | 10.21 | -0.42 / 2.08 | 73.2 | 20.85 | 0.69 | 0.83 | meets every row |
| ss_hot 0.60 V | 46.55 | 10.23 | -0.69 / 1.81 | 73.2 | 20.83 | 0.71 | 0.56 | meets every row |
| ss_hot 0.65 V | 46.89 | 10.24 | -0.93 / 1.57 | 73.3 | 20.80 | 0.72 | 0.32 | meets every row |
| ss_hot 0.70 V | 47.16 | 10.24 | -1.16 / 1.34 | 73.3 | 20.76 | 0.73 | 0.09 | meets every row |
| ff_cold 0.40 V | 46.04 | 13.53 | 0.12 / 2.93 | 72.8 | 20.73 | 0.75 | 1.53 | meets every row |
| ff_cold 0.45 V | 46.64 | 13.53 | -0.14 / 2.67 | 72.8 | 20.69 | 0.76 | 1.27 | meets every row |
| ff_cold 0.50 V | 47.03 | 13.52 | -0.38 / 2.43 | 72.8 | 20.63 | 0.77 | 1.03 | meets every row |
| ff_cold 0.55 V | 47.32 | 13.47 | -0.61 / 2.20 | 72.9 | 20.54 | 0.78 | 0.80 | meets every row |
| ff_cold 0.60 V | 47.52 | 13.34 | -0.83 / 1.98 | 73.3 | 20.36 | 0.80 | 0.58 | meets every row |
| ff_cold 0.65 V | 47.64 | 12.96 | -1.05 / 1.76 | 74.3 | 19.87 | 0.82 | 0.36 | meets every row |
| ff_cold 0.70 V | 47.62 | 11.79 | -1.28 / 1.52 | 76.4 | 18.31 | 0.84 | 0.12 | meets every row |

## Common-mode range

| Corner | Lowest step held (V) | First low step lost (V) | Highest step held (V) | First high step lost (V) |
|---|---|---|---|---|
| tt | 0.45 | 0.40 | 0.70 | none in the sweep |
| ss_hot | 0.50 | 0.45 | 0.70 | none in the sweep |
| ff_cold | 0.40 | none in the sweep | 0.70 | none in the sweep |

## Second simulation

The edge that sets the range lies at ss_hot between 0.45 and 0.50 V, where the gain row is lost. The gain at both steps was simulated a second time by direct ngspice runs outside `signoff sim`, as three DC operating points of the same extracted netlist at each step. A unity-gain buffer gives the balanced output, the inverting input is then held at that voltage, and the non-inverting input is set 10 uV below and above the step. The output difference over the 20 uV is the open-loop DC gain. The inverting input is held rather than tied to the output, because a buffer's slope also carries the common-mode move of both inputs and reads the gain lower. The runs take the kit, corner and netlist from the header of the common-mode call's own ac run at the same step, so only the analysis differs from the ac bench (DC operating points against an ac sweep read at 10 Hz). They lie in `build/crossings/runs/edge/`.

| Corner | Common mode (V) | Gain, ac bench (dB) | Gain, DC operating points (dB) | Difference (dB) |
|---|---|---|---|---|
| ss_hot | 0.45 | 44.400 | 44.400 | +0.0003 |
| ss_hot | 0.50 | 45.403 | 45.403 | +0.0004 |

The two methods agree within 0.0004 dB, inside the 0.1 dB that the script allows. The direct runs put the edge between the same two steps.

## Runs

Each call below was made by `.venv/bin/python tools/crossings.py --copy-stage` from the project's root, one after another, each on 2 cores and with its own output folder, on this tree's signed stage.

| Group | Command |
|---|---|
| signed corners | `signoff sim build/crossings/ota5t_crossings.toml ac loop supply startup --corner tt,ss_hot,ff_cold -j 2 --out build/crossings/runs/signed` |
| process and temperature crossings | `signoff sim build/crossings/ota5t_crossings.toml ac loop supply startup --corner ss_cold,ff_hot,sf_cold,sf_room,sf_hot,fs_cold,fs_room,fs_hot,tt_cold,tt_hot -j 2 --out build/crossings/runs/process` |
| low supply | `signoff sim build/crossings/ota5t_crossings.toml ac loop supply startup --corner ff_hot,ss_cold --at vdd=1.71 -j 2 --out build/crossings/runs/low_supply` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner tt --samples 20 -j 2 --out build/crossings/runs/offset_tt` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner ss_hot --samples 20 -j 2 --out build/crossings/runs/offset_ss_hot` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner ff_cold --samples 20 -j 2 --out build/crossings/runs/offset_ff_cold` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner ss_cold --samples 20 -j 2 --out build/crossings/runs/offset_ss_cold` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner ff_hot --samples 20 -j 2 --out build/crossings/runs/offset_ff_hot` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner sf_cold --samples 20 -j 2 --out build/crossings/runs/offset_sf_cold` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner sf_room --samples 20 -j 2 --out build/crossings/runs/offset_sf_room` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner sf_hot --samples 20 -j 2 --out build/crossings/runs/offset_sf_hot` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner fs_cold --samples 20 -j 2 --out build/crossings/runs/offset_fs_cold` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner fs_room --samples 20 -j 2 --out build/crossings/runs/offset_fs_room` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner fs_hot --samples 20 -j 2 --out build/crossings/runs/offset_fs_hot` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner tt_cold --samples 20 -j 2 --out build/crossings/runs/offset_tt_cold` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner tt_hot --samples 20 -j 2 --out build/crossings/runs/offset_tt_hot` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner ff_hot --at vdd=1.71 --samples 20 -j 2 --out build/crossings/runs/offset_ff_hot_vdd1.71` |
| offset | `signoff sim build/crossings/ota5t_crossings.toml offset --corner ss_cold --at vdd=1.71 --samples 20 -j 2 --out build/crossings/runs/offset_ss_cold_vdd1.71` |
| input common mode | `signoff sim build/crossings/ota5t_crossings.toml ac_cm loop_cm supply_cm startup_cm offset_cm --corner tt,ss_hot,ff_cold --at vcm=0.4,0.45,0.5,0.55,0.6,0.65,0.7 --samples 0 -j 2 --out build/crossings/runs/common_mode` |

A later stage is studied by `.venv/bin/python tools/crossings.py --copy-stage` after `make views`, which replaces the copy and writes this document again.
