# Prediction against simulation

`aal verify ota5t --corners tt,ss_hot,ff_cold --mc 40 --seed 11` checks the table sizer's prediction (`build/ota5t/prediction.json`, written by `aal size ota5t --spec`) against ngspice. It is the project's own comparison and judges no row of the specification; sign-off does that.

## What is compared

At each named corner the project's ac bench (`build/ota5t/benches/ac.sp`) runs once on the schematic netlist, and the offset bench (`offset.sp`, a unity-gain buffer) runs once per Monte Carlo sample on the kit's `_mm` section of the corner's process. The corner names, processes, supplies and temperatures come from `signoff/ota5t.limits.toml`, and a name that it does not define fails with the names it does define. Each run is one ngspice process in its own folder under `build/ota5t/verify/runs/`, with `set num_threads=1`, and the runs are spread over a pool as large as the usable cores (`--jobs N` sets it). Sample k at the n-th named corner takes `.option seed` = seed + 1000 n + k, so `--seed 11` names the whole draw, two runs agree exactly, and the report prints the seeds. Each deck holds one buffer: a deck with several buffers of the extracted stage takes gigabytes and minutes, because each of its kit transistors carries mismatch parameters of its own.

| Figure | Error | Tolerance |
|---|---|---|
| DC gain | predicted minus simulated, in dB | 2 dB |
| Unity-gain frequency | predicted over simulated, less 1 | 20 % |
| Offset sigma | predicted over the sample sigma, less 1 | 30 % |

The command exits 1 when any figure at any corner lies outside its tolerance and prints one line per miss, for example `verify: miss: gain at tt: predicted 48.37, simulated 42.46, error +5.91 dB beyond 2 dB`. A missing or garbled prediction, a failed ngspice run, a figure that a run does not print, a corner that the limits file does not define, or fewer finished samples than asked is an error (exit 2), never a pass. `--mc` takes at least 3 samples, the least that gives a sigma. Forty samples estimate a sigma to about 11 % (one standard error, 1/sqrt(2 (N - 1))), and the report prints that beside the error. Under the table it names the figure and corner that lie furthest against their tolerance. The report also gives the predicted systematic offset beside the mean of the samples, and on the schematic the solved operating point (`tail`, `mir`, `out` and the gm of M1 to M5) beside an operating point of the same netlist, as information for the designer. `--extracted FILE` runs the same comparison on the netlist of `signoff extract signoff/ota5t.toml`, whose devices are renumbered, so its report has no operating point.

## The sized stage

The reports below come from the sized stage of commit d8ec83c (pair 200 fingers of 5/1 um a side, load one finger of 8.6/4 um a side, before the load was interleaved). The first is `aal verify ota5t --corners tt,ss_hot,ff_cold --mc 40 --seed 11` on the schematic, the second the same command with `--extracted build/extracted/ota5t.spice` after `signoff extract signoff/ota5t.toml`. Both passed.

| Figure | Corner | Predicted | Schematic | Error | Extracted | Error |
|---|---|---|---|---|---|---|
| gain (dB) | tt | 46.92 | 46.73 | +0.19 dB | 46.73 | +0.19 dB |
| gain (dB) | ss_hot | 46.15 | 45.89 | +0.26 dB | 45.89 | +0.26 dB |
| gain (dB) | ff_cold | 47.45 | 47.24 | +0.22 dB | 47.24 | +0.22 dB |
| ugf (MHz) | tt | 11.33 | 11.68 | -3.0 % | 11.45 | -1.0 % |
| ugf (MHz) | ss_hot | 10.17 | 10.46 | -2.8 % | 10.26 | -0.8 % |
| ugf (MHz) | ff_cold | 13.39 | 13.82 | -3.1 % | 13.54 | -1.1 % |
| offset sigma (mV) | tt | 0.564 | 0.567 | -0.6 % | 0.505 | +11.7 % |
| offset sigma (mV) | ss_hot | 0.513 | 0.459 | +11.9 % | 0.547 | -6.2 % |
| offset sigma (mV) | ff_cold | 0.578 | 0.530 | +9.1 % | 0.582 | -0.6 % |

The prediction carries the wiring of the layout per pair finger, so the unity-gain frequency agrees best with the extracted netlist; the schematic has no wiring and comes out 2 to 3 % faster. The offset sigmas of schematic and extracted netlist differ by up to 12 %, about one standard error, because the two netlists list their devices in another order and so take other draws from the same seeds. At tt the schematic's operating point gives `tail` 1.4109 V and `mir` 0.7275 V against a prediction of 1.4104 and 0.7305 V, and the gm of every device within 3 %.

On the stage of commit f440f47, with the load interleaved in two fingers of 4.3/4 um a side, the same command on the schematic also passed: gain within 0.13 dB, unity-gain frequency 2.5 to 2.8 % low, and offset sigma within 6.5 % at the three corners.

## Second simulation

The ac figures of verify's own run at tt equal those of `signoff sim signoff/ota5t.toml ac --schematic --corner tt` on the same netlist: 46.729 dB and 11.679 MHz from both, which agree within 0.01 %. The offset sigma at tt, 0.567 mV from 40 samples, is compared with `signoff sim signoff/ota5t.toml offset --schematic --corner tt`, 60 samples with the sign-off's own seeds, which gave 0.525 mV (mean minus and plus 3 sigma of -0.449 and 2.029 mV). The two differ by 8 %, against a joint standard error of 14 % (11 % for 40 samples and 9 % for 60).

## The fault

The planted fault `nfet_load_pfet_table` (`tests/faults/nfet_load_pfet_table.patch`) makes the sizer read the pfet table for the nfet load. It then chooses a load of 17.53/2 um and predicts 48.37 dB at tt, and the schematic gives 42.46 dB, 5.91 dB apart, so `aal verify` prints `verify: miss: gain at tt` and exits 1. The fault's command in `signoff/ota5t.toml` runs the sizer into `build/verify_fault` and then `aal verify` at tt with 20 samples, because the catch rests on gain, which does not depend on the draw. In the same run the offset sigma was also outside its band (0.558 mV predicted against 0.807 mV, 20 samples), and the same command without the fault passes (gain within 0.19 dB, sigma within 2.4 %).

## Run time

`tools/benchmark_verify.py --cores N` runs the user's command and the fault's comparison once each, pinned to N cores, on copies of `build/ota5t`.

| Command | Cores | Wall time | CPU time |
|---|---|---|---|
| `aal verify ota5t --corners tt,ss_hot,ff_cold --mc 40 --seed 11` (126 runs) | 8 | 73.9 s | 577.8 s |
| the same | 2 | 295.9 s | 577.4 s |
| the fault's comparison, `--corners tt --mc 20` (22 runs) | 8 | 13.0 s | 93.9 s |
| the same | 2 | 49.4 s | 97.5 s |

The user's command meets the goal of 2 minutes on 8 cores. The whole CI, sign-off with this fault included, took 24 min on two cores (`doc/slope_comparator.md`, section Run time). Each sample is one ngspice process that loads the kit's mismatch section, about 4.5 s of CPU. The fault costs sign-off its comparison twice (once clean and once with the patch) and the sizer twice, about 2 minutes on 2 cores, and the tests of `tests/test_verify.py` run 83 samples of a stage with an 8-finger pair.
