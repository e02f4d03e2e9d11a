# Enable study

The stage is powered down between conversions of the single-slope converter, so its enable scheme decides how soon the stage is ready after `en` rises, what it draws while disabled, and whether the enabled tail current is the one the sizer chose. In the present scheme the first of these is set by the bias node. While the stage is disabled MPU holds `ibias` at `vdd`, and after enable the 1 uA reference must pull it down by about 1.15 V across the gate capacitance of M5 and MR. This study compares the present scheme with three others on the schematic netlist at tt (27 C), ss_hot (ss, 125 C) and ff_cold (ff, -40 C), and runs the two uncaught planted faults on each. It changes no part of the design.

## Schemes

| Scheme | While disabled | Reference generator while disabled |
|---|---|---|
| `present` | MEN opens the source of M5 and MENR that of MR, MPU holds `ibias` at `vdd` | off, as the project's benches assume |
| `gate_switch` | M5 and MR have their sources on `vdd`. MSW (nfet, gate `en`) disconnects the gate of M5 (`g5`) from `ibias`, and MPG pulls `g5` to `vdd` | on, so 1 uA flows through MR and `ibias` stays at its operating voltage |
| `live_reference` | MEN opens the source of M5. MENR stays on (gate on `vss`) as the replica of the drop of MEN, and MPU is removed, so `ibias` stays at its operating voltage | on |
| `held_bias` | as `present` without MPU, so `ibias` floats and is held by the gate capacitance of M5 and MR, which acts as the hold capacitor of a sampled bias | off |

MCL and the enable inverter are the same in every scheme. The fragments below leave out the junction terms (ad, as, pd, ps), and `_0` stands for each of the twenty units of M5 and of MEN.

`present`, as written by `aal size`:

    xm5_0 tail ibias s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2
    xmr ibias ibias sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2
    xmen_0 s5 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
    xmenr sr en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
    xmpu ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

`gate_switch` (MEN, MENR and MPU removed):

    xm5_0 tail g5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
    xmr ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
    xmsw g5 en ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
    xmpg g5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

`live_reference` (MPU removed):

    xm5_0 tail ibias s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2
    xmr ibias ibias sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2
    xmen_0 s5 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
    xmenr sr vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

`held_bias` is `present` with the line of `xmpu` deleted.

MSW passes only the gate voltage of M5 (0.57 to 0.77 V), which an nfet of the kit's least width does with `en` at 1.8 V, and it carries no DC current.

## Runs

Every figure in this document comes from one run of `.venv/bin/python tools/enable_study.py` on the sized stage as `make views` had written it to `build/ota5t/` (pair 200 fingers of 5/1 um a side, load 2 x 4.3/4 um a side, netlist sha256 89cd8595...). The script copies that netlist and the project's startup, supply, powerdown and ac benches to `build/enable_study/base/`, writes each variant netlist beside them with one instance per finger, and runs 118 decks in ngspice 45 in batch mode, one thread each and two at a time. Each deck is a copy of a bench with the kit's section, the temperature and the variant netlist placed under its title line and `{vdd}` at 1.8 V, and each runs in its own folder, `build/enable_study/runs/DESIGN/BENCH_CORNER`.

The copies differ from the project's benches in these ways:

- supply also prints the tail current (the drain currents of the twenty M5 units summed), the gate capacitance of M5 and MR and the voltage of `ibias`, and startup also prints the peak of `ibias` after enable.
- For `gate_switch` and `live_reference` the reference of startup is a constant 1 uA, and powerdown runs a second time with that reference on, because these schemes keep the reference generator alive.
- restart is the startup bench with `en` (and the reference, where the bench switches it) high at 100 ns, low at 5 us and high again at 25 us, and it measures the second start-up. It also prints `ibias` and `tail` just before the second enable and the supply current averaged over the last 10 us of power-down. It runs with the 2 ns step of startup.
- For `held_bias` restart also runs with 1 ms of power-down. That run uses a 20 ns step to stay short, and the same bench with 20 us off and a 20 ns step gives 0.220 us at tt against 0.216 us with the 2 ns step.

## Start-up

Start-up is the project's startup bench, which starts from the DC state of the disabled stage. Restart is the second enable after 20 us of power-down.

| Scheme | Corner | Start-up (us) | Peak of `ibias` after enable (V) | Restart after 20 us off (us) | `ibias` before restart (V) | `tail` before restart (V) |
|---|---|---|---|---|---|---|
| `present` | tt | 0.658 | 1.799 | 0.486 | 1.800 | 0.569 |
| `present` | ss_hot | 0.639 | 1.799 | 0.484 | 1.800 | 0.356 |
| `present` | ff_cold | 0.720 | 1.799 | 0.490 | 1.800 | 0.714 |
| `gate_switch` | tt | 0.652 | 0.961 | 0.480 | 0.648 | 0.569 |
| `gate_switch` | ss_hot | 0.681 | 0.949 | 0.525 | 0.771 | 0.356 |
| `gate_switch` | ff_cold | 0.710 | 0.983 | 0.480 | 0.570 | 0.714 |
| `live_reference` | tt | 0.331 | 0.867 | 0.295 | 0.643 | 0.569 |
| `live_reference` | ss_hot | 0.310 | 0.998 | 0.308 | 0.766 | 0.385 |
| `live_reference` | ff_cold | 0.464 | 0.765 | 0.277 | 0.566 | 0.714 |
| `held_bias` | tt | 0.657 | 1.798 | 0.216 | -0.101 | 0.571 |
| `held_bias` | ss_hot | 0.639 | 1.797 | 0.262 | 0.382 | 0.402 |
| `held_bias` | ff_cold | 0.719 | 1.798 | 0.202 | -0.152 | 0.714 |

`gate_switch` gains nothing, although `ibias` stays at its operating voltage. The 402 fF of gate capacitance of M5 sits at `vdd` while disabled, and the same 1 uA reference must remove that charge after enable. MSW lifts `ibias` only to about 0.96 V at enable, because an nfet passes no more than its gate voltage less its threshold, and the reference then discharges `g5` through MSW.

`live_reference` halves start-up at tt and ss_hot. The gate of M5 is already at its operating voltage, and what remains is the kick that the source of M5 gives `ibias` through the gate-source capacitance when MEN closes (up to 0.77 to 1.00 V), and the charging of `tail`.

`held_bias` starts as `present` does after a long power-down (0.639 to 0.719 us), because with MPU gone leakage still carries `ibias` up to `vdd` in the DC state. After a short power-down it restarts in 0.20 to 0.26 us. The held voltage is not the operating voltage. When MEN opens, the source of M5 falls and pulls `ibias` down through the gate-source capacitance of M5, to -0.10 V at tt and -0.15 V at ff_cold. Leakage then carries it up, at 125 C quickly.

| `held_bias`, 1 ms off | Restart (us) | `ibias` before restart (V) | `tail` before restart (V) |
|---|---|---|---|
| tt | 0.273 | 0.251 | 0.471 |
| ss_hot | 0.486 | 1.518 | 0.168 |
| ff_cold | 0.233 | -0.103 | 0.600 |

Every scheme restarts faster after 20 us than from the DC state, `present` included (0.48 to 0.49 us against 0.64 to 0.72 us). The internal nodes have not yet reached their DC state. The pair's common source `tail`, for one, is still at 0.36 to 0.71 V after 20 us, against 0.148 V in the DC state of the powerdown bench at tt, so the tail current has less of it to charge. The startup bench is therefore the worst case of every scheme.

Every scheme meets the 2 us start-up row with a margin of at least 2.7 times on the schematic. After extraction the present scheme gives 0.72, 0.69 and 0.78 us (ota5t, section Sign-off).

## Power-down current

The powerdown bench leaves `en` low and the reference off. For `present` and `held_bias` that is the assumed state of the reference generator, which powers down with the stage, and its own current is not counted. For `gate_switch` and `live_reference` the generator stays on, so the figure that applies is the one with the reference on. It counts the 1 uA that flows through MR and not the generator's own bias current, so the true figure is higher still.

| Scheme | tt, reference off (nA) | ss, reference off (nA) | ff, reference off (nA) | tt, reference on (nA) | ss, reference on (nA) | ff, reference on (nA) | Last 10 us of 20 us off, tt 27 C (nA) |
|---|---|---|---|---|---|---|---|
| `present` | 0.0386 | 0.0384 | 0.0392 | | | | 0.055 |
| `gate_switch` | 0.0417 | 0.0415 | 0.0423 | 1000 | 1000 | 1000 | 1000 |
| `live_reference` | 0.0386 | 0.0384 | 0.0392 | 1000 | 1000 | 1001 | 1000 |
| `held_bias` | 0.0386 | 0.0384 | 0.0392 | | | | 1.12 |

Every powerdown run is at 27 C. The two schemes that keep the reference alive draw 1 uA while disabled, 100 times the 10 nA stretch limit. The DC state does not describe `held_bias` while it holds, because `ibias` is then near ground and M5 is on, so that M5 no longer blocks the leakage of the open MEN as it does in `present`. The restart bench gives 1.12 nA over the last 10 us of 20 us off at tt, 0.53 nA over the last 10 us of 1 ms off, and 32.7 nA at ss_hot (125 C) against 0.118 nA for `present`.

## Tail accuracy

| Scheme | Corner | Supply (uA) | Tail (uA) | Tail against `present` (%) | Unity-gain frequency (MHz) | Gain (dB) |
|---|---|---|---|---|---|---|
| `present` | tt | 20.72 | 19.72 | | 11.64 | 46.85 |
| `present` | ss_hot | 20.85 | 19.85 | | 10.43 | 46.07 |
| `present` | ff_cold | 20.54 | 19.54 | | 13.77 | 47.32 |
| `gate_switch` | tt | 20.71 | 19.71 | -0.05 | 11.64 | 46.85 |
| `gate_switch` | ss_hot | 20.85 | 19.84 | -0.02 | 10.43 | 46.07 |
| `gate_switch` | ff_cold | 20.53 | 19.53 | -0.07 | 13.76 | 47.32 |
| `live_reference` | tt | 20.72 | 19.72 | +0.00 | 11.64 | 46.85 |
| `live_reference` | ss_hot | 20.86 | 19.85 | +0.03 | 10.43 | 46.07 |
| `live_reference` | ff_cold | 20.54 | 19.54 | +0.00 | 13.77 | 47.32 |
| `held_bias` | tt | 20.72 | 19.72 | +0.00 | 11.64 | 46.85 |
| `held_bias` | ss_hot | 20.86 | 19.85 | +0.03 | 10.43 | 46.07 |
| `held_bias` | ff_cold | 20.54 | 19.54 | +0.00 | 13.77 | 47.32 |

Every scheme meets the 22 uA supply row, with at most 20.86 uA at ss_hot. The tail current agrees with `present` within 0.07 % at every corner, because MENR already repeats the drop of MEN on the reference side. `live_reference` and `held_bias` keep MEN and MENR and so the same tail, and `gate_switch` has no switch in the path of the tail current at all.

## Area

The enable devices are MEN, MENR, MPU, MCL and the inverter in `present`, and MSW, MPG, MCL and the inverter in `gate_switch`.

| Scheme | Sum of W x L of the enable devices (um2) |
|---|---|
| `present` | 3.465 |
| `gate_switch` | 0.378 |
| `live_reference` | 3.402 |
| `held_bias` | 3.402 |

Against the 6574.6 um2 of the laid-out stage (ota5t, section Layout), the largest difference, 3.1 um2, is 0.05 %.

## First-order check of a start-up figure

Sign-off does not simulate the variants, so the start-up of `gate_switch` at tt was compared with a first-order estimate that the script computes from the supply run at tt. The reference must remove the charge of the gate capacitance of M5 from `vdd` to the operating voltage of `ibias`, and then the tail current slews the 2 pF load to the common mode of 0.55 V.

| Scheme at tt | Gate capacitance (fF) | Swing of the bias node (V) | C x swing / 1 uA (us) | 2 pF x 0.55 V / tail (us) | Estimate (us) | Simulated start-up (us) |
|---|---|---|---|---|---|---|
| `present` (M5 and MR) | 422.2 | 1.157 | 0.488 | 0.056 | 0.544 | 0.658 |
| `gate_switch` (M5) | 402.2 | 1.152 | 0.463 | 0.056 | 0.519 | 0.652 |

The estimate lies 20 % under the simulation for `gate_switch` and 17 % under it for `present`. It leaves out the charging of `tail`, which carries the gate and junction capacitance of the 400 pair fingers. The quarter-width pair, with a quarter of that capacitance, starts in 0.396 us in `gate_switch` (below). The gate capacitance is taken at the operating point, where it is larger than while M5 is off, so the bias term on its own is high, and part of the two errors cancels.

## Attempt 3 on the two uncaught faults

Each fault was planted in each scheme's netlist as the sizer's patch plants it in `present`. `enable_min_width` replaces the switch of the scheme with one device of the kit's least width, 0.42 um, at the switch's own length (MEN in `present`, `live_reference` and `held_bias`, with MENR unchanged). In `gate_switch` the switch MSW is already one device of 0.42 um, so the fault leaves that netlist as it is and its figures are those of the scheme. `pair_quarter_width` keeps 50 of the 200 pair fingers on each side. The figures are on the schematic, whereas attempts 1 and 2 (Listed misses, section Attempts on the two uncaught faults) are after extraction. Every run is `.venv/bin/python tools/enable_study.py`, in the folders `build/enable_study/runs/SCHEME__FAULT/`.

| Attempt | Design | `enable_min_width`, start-up tt, ss_hot, ff_cold (us) | Unity-gain frequency, same runs (MHz) | Start-up row |
|---|---|---|---|---|
| 3 | `present` | 1.195, 1.170, 1.357 | 4.79, 4.38, 5.22 | not caught, the ugf row fails at every corner |
| 3 | `gate_switch` | 0.652, 0.681, 0.710 (netlist unchanged) | 11.64, 10.43, 13.76 | not caught, the fault changes nothing in this scheme |
| 3 | `live_reference` | 0.947, 0.953, 1.092 | 4.79, 4.38, 5.22 | not caught, the ugf row fails at every corner |
| 3 | `held_bias` | 1.194, 1.169, 1.357, and 0.521, 0.591, 0.496 after 20 us off | 4.79, 4.38, 5.22 | not caught, the ugf row fails at every corner |

| Attempt | Design | `pair_quarter_width`, unity-gain frequency tt, ss_hot, ff_cold (MHz) | Start-up, same design (us) | Unity-gain frequency row |
|---|---|---|---|---|
| 3 | `present` | 12.51, 10.87, 15.19 | 0.402, 0.400, 0.414 | not caught |
| 3 | `gate_switch` | 12.50, 10.86, 15.19 | 0.396, 0.440, 0.404 | not caught |
| 3 | `live_reference` | 12.51, 10.87, 15.19 | 0.204, 0.208, 0.194 | not caught |
| 3 | `held_bias` | 12.51, 10.87, 15.19 | 0.402, 0.399, 0.414, and 0.116, 0.160, 0.108 after 20 us off | not caught |

In every scheme with a source switch, the narrow MEN cuts the tail current, which the unity-gain frequency shows (4.38 to 5.22 MHz), and start-up follows the slower tail only as far as 1.36 us. No scheme makes start-up depend on the width of its switch strongly enough to pass 2 us. The enable scheme changes nothing for `pair_quarter_width`. The unity-gain frequency of the quarter pair is the same in every scheme within 0.01 MHz, because the tail current is, and the narrow pair starts faster in every scheme because `tail` carries less capacitance.

## Recommendation

Keep the present scheme. Start-up already meets its row in every scheme with a margin of 2.7 times or more, so no scheme is needed for it, and each alternative costs more than it gains.

- `gate_switch` does not shorten start-up, because the gate of M5 still goes to `vdd` and the 1 uA reference must discharge it. It keeps the reference on, so it draws 1 uA while disabled, and `enable_min_width` changes nothing in it. Its only gain is 3.1 um2 of area.
- `live_reference` shortens start-up to 0.31 to 0.46 us, but only by keeping the reference alive, at 1 uA while disabled against the 10 nA stretch limit.
- `held_bias` keeps the power-down current low and shortens a restart after a short power-down, but not the first start-up. It leaves `ibias` floating at a voltage set by coupling and leakage (from -0.15 to 1.52 V in these runs) and by the off-state of the bias generator, which the stage does not control, and while held it draws 20 times the current of `present` at 27 C and 280 times at 125 C.
- Tail accuracy is the same in every scheme within 0.07 %, and neither planted fault is caught by its row in any scheme.
