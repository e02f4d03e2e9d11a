# Listed misses

Each miss below is a case that fails today. A miss of the project's own tests is a strict xfail in pytest whose reason names it. A miss of the sign-off stands as a row of `signoff/pending`, which CI prints.

| Miss | Where it stands | Figures and the run that gave them |
|---|---|---|
| `pair_quarter_width`: a quarter of the pair's fingers is not caught by the ugf row, because the narrower pair keeps most of its gm on the pfet's gm/ID plateau and carries less capacitance | `ota5t:faults:pair_quarter_width` in `signoff/pending` | see the attempts below |
| `enable_min_width`: MEN at 0.42 um with MENR unchanged is not caught by the startup row, because start-up is set by the bias node | `ota5t:faults:enable_min_width` in `signoff/pending` | see the attempts below |
| The thermal noise stretch row (15 nV/rtHz) is missed at tt and ss_hot, because the load's channel noise dominates at gm/ID 10 | printed by every sign-off run; a stretch row gates nothing | 18.31, 22.12 and 14.70 nV/rtHz at tt, ss_hot and ff_cold after extraction (`signoff run signoff/ota5t.toml -v` on the sized stage, the run of `doc/sizing.md`) |
| The stage misses the gain row for an input common mode below 0.50 V: 44.96 dB at tt and 42.81 dB at ss_hot at 0.40 V, 44.40 dB at ss_hot at 0.45 V, because the pair's VSD and the load's VDS shrink as the common mode falls. The converter holds `inn` at 0.55 V, so every trip happens inside the range that the datasheet quotes, 0.50 to 0.70 V | the datasheet's common-mode range; no corner of `signoff/ota5t.toml`, because the specification's input is at 0.55 V | `.venv/bin/python tools/crossings.py --copy-stage` on the stage of commit 813a40c (`doc/crossings.md`) |
| The slope comparator's gain-error stretch row (within 5 % of 250 counts, untrimmed) is missed at seven of the nine corners after extraction, because the slope goes as 1/(R C) and a span that keeps 200 counts at the fastest corner is 34 % long at tt | printed by every sign-off run of the slope comparator; a stretch row gates nothing | 1.0 to 71.5 % after extraction (`signoff run signoff/slope_comparator.toml -v -j 2` on the views of commit fc9bca7, the run of `doc/slope_comparator.md`) |
| The slope comparator's predicted full-scale count lies 2.8 to 4.4 % under the extracted count, because the sizer predicts the ramp alone and leaves out the comparator's delay and the offsets of the buffer and the stage at the trip; the slope and span lie within 1.7 % | `tests/test_slope_prediction.py`, a strict xfail on the recorded prediction and run | `aal size slope-comparator` at commit fc9bca7 against its extracted sign-off run (`doc/slope_comparator.md`, prediction against extraction) |
| The trimmed comparator's stretch rows residual_fine (within 0.15 mV) and powerdown (10 nA) are missed after extraction: residuals reach -0.171 to +0.198 mV, because the search keeps the residual's sign and bounds it by the largest step, and the disabled block draws 10.74 nA in the ff section at 27 C, as on the schematic | printed by every sign-off run; a stretch row gates nothing | `signoff run signoff/trimmed_comparator.toml -v -j 2` on the views of commit 785a77c, the run of `doc/trimmed_comparator.md` |
| The flash's decision stretch row (250 ns) is missed at every corner: 342.3, 359.2 and 335.2 ns at tt, ss_hot and ff_cold after extraction (263.1, 277.5 and 256.4 ns on the schematic) for the slowest of the six steps. The sizer's decision-time model also under-predicts the rising steps to thresholds 8 and 15 on the schematic (90 and 63 ns against 138 and 147 ns at tt); the cause has not been isolated | printed by every sign-off run of the flash; a stretch row gates nothing | `signoff run signoff/flash_adc.toml -v -j 2`, the runs of `doc/flash_adc.md` |

## Attempts on the two uncaught faults

Each design of the stage runs both faults again. The design is never weakened to catch them.

| Attempt | Design | `pair_quarter_width`, ugf after extraction | `enable_min_width`, start-up after extraction | Run |
|---|---|---|---|---|
| 1 | first cut, 204 pair fingers a side, load 8.4/4 um | 10.81 MHz at ss_hot to 15.11 MHz with 51 fingers, against 10.22 MHz with 204 | 1.30 to 1.51 us against 2 us; on the schematic the ugf row falls to 4.39 to 5.23 MHz | `signoff run signoff/ota5t.toml -v` on commit f17c526 |
| 2 | sized from the tables, 200 pair fingers a side, load 8.6/4 um; the faults patch the sizer's output step | 10.79 MHz at ss_hot to 15.09 MHz with 50 fingers, against 10.26 MHz with 200 | 1.28 to 1.48 us against 2 us | `signoff run signoff/ota5t.toml -v` on the sized stage, commit d8ec83c |
| 2, after the load was interleaved | the same sizes with the load drawn as two fingers of 4.3/4 um a side | 10.77 MHz at ss_hot to 15.05 MHz with 50 fingers, against 10.21 MHz with 200 | 1.28 to 1.48 us against 2 us | `signoff run signoff/ota5t.toml -v -j 4` on commit f440f47 (the run of the datasheet) |
| 3 | the enable study: the present scheme and three others (gate switch with a live reference, a live reference behind the source switches, a held bias), on the schematic | 10.86 to 15.19 MHz in every scheme, within 0.01 MHz of each other | 0.95 to 1.36 us in the schemes with a source switch, where the ugf row fails instead (4.38 to 5.22 MHz); unchanged in the gate-switch scheme, whose switch is already of the least width | `.venv/bin/python tools/enable_study.py` (`doc/enable_study.md`) |

The table study of the plan shows no characterised pair length at which a quarter of the width leaves the plateau while the full width meets gain, and the sizer's candidate table agrees: only pair L 1 um with load L 4 um meets every row. Start-up is the charging of `ibias` on the 1 uA reference (the sizer's estimate is 0.5 to 0.7 us for the full switch), and the switch enters it only through the tail current, which falls to about 8 uA with the narrow MEN. The enable study, the third attempt, found no scheme in which start-up depends on the switch's width strongly enough to pass 2 us, and no scheme in which the quarter-width pair leaves the ugf row's margin; it keeps the present scheme, because every other one either draws 1 uA while disabled or leaves the bias node floating. Both rows therefore stand as unmet with their best figures after analysis and three recorded attempts.
